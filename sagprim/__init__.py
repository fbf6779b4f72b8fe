"""Analog layout primitives for SKY130 and IHP SG13G2."""
import os

# numpy's BLAS would start a thread per core for the small polynomial work of the sizing code
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

__version__ = "0.1.0"
