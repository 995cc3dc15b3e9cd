"""Writing outputs whole: every file of a group appears, or none does."""

import os
import tempfile
import uuid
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


def _keep(path: Path) -> Path | None:
    """A hard link to the file now at path, beside it, or None where there is none yet."""
    if not os.path.lexists(path):
        return None
    if path.is_dir():
        raise AgstixError(f"cannot write {path}: a folder is in its place")
    kept = path.with_name(f".{path.name}.{uuid.uuid4().hex[:8]}.old")
    try:
        os.link(path, kept)
    except OSError as error:
        raise AgstixError(f"cannot write {path}: cannot keep the earlier file beside it ({_reason(error)})") from None
    return kept


def _restore(moved: list, kept: dict) -> list:
    """Put every moved path back as it was, the last first; the paths that could not be put back."""
    lost = []
    for path in reversed(moved):
        try:
            if kept[path] is None:
                path.unlink(missing_ok=True)
            else:
                os.replace(kept[path], path)
                kept[path] = None
        except OSError:
            lost.append(path)
    return lost


def write_together(writers: dict) -> list:
    """Write each path through its writer(temporary_path), then move all into place.

    A writer gets a temporary file beside its target and fills it. Nothing is moved until every writer
    has finished and every earlier file has a hard link beside it. Where a move fails or is interrupted,
    the files already moved are taken away again and the earlier ones put back.
    """
    temporaries, kept, moved, lost = {}, {}, [], []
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

        for path in temporaries:
            kept[path] = _keep(path)

        try:
            for path, temporary in temporaries.items():
                try:
                    os.replace(temporary, path)
                except OSError as error:
                    raise AgstixError(f"cannot write {path}: {_reason(error)}") from None
                moved.append(path)
        except BaseException:
            lost = _restore(moved, kept)
            if lost:
                copies = ", ".join(str(kept[path]) for path in lost if kept[path] is not None)
                raise AgstixError(f"cannot put back {', '.join(map(str, lost))} after a failed write"
                                  + (f"; the earlier contents are in {copies}" if copies else "")) from None
            raise
    finally:
        for temporary in temporaries.values():
            if os.path.exists(temporary):
                os.unlink(temporary)
        for path, copy in kept.items():
            if copy is not None and path not in lost:
                copy.unlink(missing_ok=True)
    return moved


def write_text(path, text: str) -> Path:
    path = Path(path)
    write_together({path: lambda temporary: temporary.write_text(text, encoding="utf-8")})
    return path
