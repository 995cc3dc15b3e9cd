"""Writing outputs whole: every file of a group appears, or none does."""

import os
import tempfile
from pathlib import Path

from .errors import AgstixError


def _mode() -> int:
    mask = os.umask(0)
    os.umask(mask)
    return 0o666 & ~mask


def _reason(error: OSError) -> str:
    return error.strerror or str(error)


def _folder(path: Path):
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise AgstixError(f"cannot write {path}: cannot make its folder {path.parent} ({_reason(error)})") from None
    if not path.parent.is_dir():
        raise AgstixError(f"cannot write {path}: {path.parent} is not a folder")


def write_together(writers: dict) -> list:
    """Write each path through its writer(temporary_path), then move all into place.

    A writer gets a temporary file beside its target and fills it. Nothing is moved until every writer
    has finished, and where a move fails, the files already moved are removed again.
    """
    temporaries = {}
    moved = []
    try:
        for path, writer in writers.items():
            path = Path(path)
            _folder(path)
            try:
                handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
            except OSError as error:
                raise AgstixError(f"cannot write {path}: {_reason(error)}") from None
            os.close(handle)
            temporaries[path] = temporary
            try:
                writer(Path(temporary))
                os.chmod(temporary, _mode())
            except OSError as error:
                raise AgstixError(f"cannot write {path}: {_reason(error)}") from None
        for path, temporary in temporaries.items():
            try:
                os.replace(temporary, path)
            except OSError as error:
                for done in moved:
                    done.unlink(missing_ok=True)
                raise AgstixError(f"cannot write {path}: {_reason(error)}") from None
            moved.append(path)
    finally:
        for temporary in temporaries.values():
            if os.path.exists(temporary):
                os.unlink(temporary)
    return moved


def write_text(path, text: str) -> Path:
    path = Path(path)
    write_together({path: lambda temporary: temporary.write_text(text, encoding="utf-8")})
    return path
