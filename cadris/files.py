"""Input files and atomic output"""

import json
import os
from pathlib import Path


class InputError(Exception):
    """Bad input: the message names the file, key or value at fault."""


def read_text(path, what="file", errors="strict"):
    """A text file, or one line naming it when it is missing or unreadable."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8", errors=errors)
    except FileNotFoundError:
        raise InputError(f"{path}: no such {what}") from None
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: not UTF-8 text (byte {error.start})") from None
    except OSError as error:
        raise InputError(f"{path}: can't read it ({error.strerror})") from None


def read_json(path, what="file"):
    path = Path(path)
    text = read_text(path, what)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON at line {error.lineno}, column {error.colno} ({error.msg})") from None


def write_atomic(path, text):
    """Write under a temporary name and rename, so a failed run leaves no partial file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.part")
    temporary.write_text(text)
    os.replace(temporary, path)
