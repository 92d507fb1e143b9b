"""Reading the tool's input files as UTF-8 text, and writing generated files only when they change."""

from __future__ import annotations

import tomllib
from pathlib import Path


def read(path, error: type[Exception], what: str) -> str:
    """The text of ``path``, or ``error`` naming the file when it can't be read or isn't UTF-8."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise error(f"{path}: {what} is missing") from None
    except OSError as exception:
        raise error(f"{path}: can't read {what} ({exception.strerror})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as exception:
        line = data[:exception.start].count(b"\n") + 1
        raise error(f"{path}: {what} is not UTF-8 text (byte 0x{data[exception.start]:02x} on line {line})") from None


def parse_toml(text: str, path, error: type[Exception], what: str) -> dict:
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as exception:
        raise error(f"{path}: {what} is not valid TOML ({exception})") from None


def read_toml(path, error: type[Exception], what: str) -> dict:
    """The tables of a TOML file, or ``error`` naming the file when it can't be read or parsed."""
    return parse_toml(read(path, error, what), path, error, what)


def write(path, text: str) -> bool:
    """Writes ``text`` to ``path`` unless the file already holds it, so that make sees no change.
    True when the file was written."""
    path = Path(path)
    try:
        if path.read_text(encoding="utf-8") == text:
            return False
    except (OSError, UnicodeDecodeError):
        pass
    path.write_text(text, encoding="utf-8")
    return True
