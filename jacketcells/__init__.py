"""jacketcells"""

from .cell import Cell, Pin
from .kit import KitError
from .magic import MagicError
from .primitives.mirror import mirror
from .primitives.pair import pair

__all__ = ["Cell", "KitError", "MagicError", "Pin", "mirror", "pair"]
