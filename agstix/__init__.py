"""agstix: standard cells for IHP SG13G2 from Hdl21 transistor netlists."""

from .errors import AgstixError
from .synthesis import Cell, synth

__all__ = ["AgstixError", "Cell", "synth"]
