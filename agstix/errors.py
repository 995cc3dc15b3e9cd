class AgstixError(Exception):
    """An input or result that agstix refuses; the command line prints it and exits non-zero."""


class Interrupted(KeyboardInterrupt):
    """Ctrl-C or SIGTERM, with the line that the command line prints and the status it exits with."""

    def __init__(self, message: str = "interrupted", status: int = 130):
        super().__init__(message)
        self.message = message
        self.status = status

    @classmethod
    def of(cls, error: KeyboardInterrupt) -> "Interrupted":
        return error if isinstance(error, cls) else cls()
