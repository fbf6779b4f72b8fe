"""Analog layout primitives for SKY130 and IHP SG13G2."""

__version__ = "0.1.0"
