class AgstixError(Exception):
    """An input or result that agstix refuses; the command line prints it and exits non-zero."""
