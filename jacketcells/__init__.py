"""jacketcells"""

from .cell import Cell, Pin
from .kit import KitError
from .magic import MagicError
from .primitives.caparray import caparray
from .primitives.mirror import mirror
from .primitives.pair import pair

__all__ = ["Cell", "caparray", "KitError", "MagicError", "Pin", "mirror", "pair"]
