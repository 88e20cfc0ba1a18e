# File input and output

import os
import tempfile
from pathlib import Path

from .errors import InputError


def decode(path, data):
    """Text of a file's bytes, or an InputError that gives the first byte that is not UTF-8."""
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        column = error.start - (data.rfind(b"\n", 0, error.start) + 1) + 1
        raise InputError(path, f"is not UTF-8 text (byte 0x{data[error.start]:02x} at line {line}, "
                               f"column {column})") from None


def read_text(path, what):
    """Read a text file, or raise InputError that names it and says what it should have held."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise InputError(path, f"the {what} is missing") from None
    except OSError as error:
        raise InputError(path, f"the {what} cannot be read ({error.strerror})") from None
    return decode(path, data)


def folder_for_output(folder):
    """Make sure an output folder can be made or used, or raise InputError that says why not."""
    folder = Path(folder)
    for parent in reversed((folder, *folder.parents)):
        if parent.exists() and not parent.is_dir():
            raise InputError(folder, "cannot be an output folder, because "
                             + ("it is a file" if parent == folder else f"{parent} is a file"))
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise InputError(folder, f"cannot be made ({error.strerror})") from None
    if not os.access(folder, os.W_OK | os.X_OK):
        raise InputError(folder, "cannot be written to")
    return folder


def _mode():
    """The mode that open() gives a new file under the current umask."""
    mask = os.umask(0)
    os.umask(mask)
    return 0o666 & ~mask


def write_text(path, text):
    """Write a file whole or not at all, so a failed run leaves no partial output."""
    write_texts({path: text})


def write_texts(texts):
    """Write several files, text or bytes, each whole; a failure before the last rename leaves none of them new."""
    staged = []
    try:
        for path, text in texts.items():
            path = Path(path)
            folder_for_output(path.parent)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            staged.append((temporary, path))

            # Give the file the usual mode, since mkstemp makes it readable by its owner only
            os.fchmod(handle, _mode())
            with os.fdopen(handle, "wb") as stream:
                stream.write(text if isinstance(text, bytes) else text.encode("utf-8"))
    except BaseException:
        for temporary, _ in staged:
            os.unlink(temporary)
        raise
    for temporary, path in staged:
        os.replace(temporary, path)


def replace_block(doc, begin, end, block):
    """A document's text with the block between its begin and end marker lines replaced."""
    text = read_text(doc, "document to hold the results")
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.rstrip() == begin]
    ends = [index for index, line in enumerate(lines) if line.rstrip() == end]
    for marker, found in ((begin, starts), (end, ends)):
        if len(found) != 1:
            raise InputError(doc, f"holds the marker line '{marker}' {len(found)} times, not once")
    if ends[0] < starts[0]:
        raise InputError(doc, "holds the end marker before the start marker")
    return "".join(lines[:starts[0] + 1]) + block + "".join(lines[ends[0]:])
