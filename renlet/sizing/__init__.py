# Band-pass sizing study

from .targets import SizingError, Targets

__all__ = ["SizingError", "Targets"]
