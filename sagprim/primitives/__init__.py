from .diffpair import DiffPair
from .guardring import GuardRing

__all__ = ["DiffPair", "GuardRing"]
