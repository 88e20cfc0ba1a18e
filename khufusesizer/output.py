# File input and output

import os
import tempfile
from pathlib import Path

from .errors import InputError


def read_text(path, what):
    """Read a text file, or raise InputError that names it and says what it should have held."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise InputError(path, f"the {what} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"the {what} cannot be read ({error})") from None


def write_text(path, text):
    """Write a file whole or not at all, so a failed run leaves no partial output."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
