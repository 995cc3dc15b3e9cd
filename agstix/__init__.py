"""agstix: standard cells for IHP SG13G2 from Hdl21 transistor netlists."""

from .errors import AgstixError

__all__ = ["AgstixError"]
