from .gds import CheckError, read_top

__all__ = ["CheckError", "read_top"]
