"""Field checks of the tool's JSON files"""

import json
import math
from fractions import Fraction
from pathlib import Path


def shown(value):
    """Describe a JSON value as the user wrote it."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if value is None:
        return "null"
    if isinstance(value, str):
        return f'the text "{value}"'
    if isinstance(value, dict):
        return "a JSON object"
    if isinstance(value, list):
        return f"a list of {len(value)} value{'' if len(value) == 1 else 's'}"
    if isinstance(value, float) and not math.isfinite(value):
        return json.dumps(value)
    return repr(value)


def bounds(low, high):
    if low is not None and high is not None:
        return f"from {low} to {high}"
    return f"at least {low}" if low is not None else f"at most {high}"


class Field:
    """One value of a file, with its name in the file, that checks its own kind."""

    def __init__(self, file, value, name):
        self.file = file
        self.value = value
        self.name = name

    def fail(self, message):
        raise self.file.error(f"{self.file.path}: {self.name} {message}")

    def child(self, key):
        return f"{self.name}.{key}" if self.name else str(key)

    def __getitem__(self, key):
        self.group()
        if key not in self.value:
            raise self.file.error(f"{self.file.path}: {self.child(key)} is missing")
        return Field(self.file, self.value[key], self.child(key))

    def group(self):
        if not isinstance(self.value, dict):
            self.fail(f"is {shown(self.value)}, not a JSON object")
        return self.value

    def entries(self):
        """Name and field of every entry of an object."""
        return [(key, Field(self.file, value, self.child(key))) for key, value in self.group().items()]

    def items(self, length=None, least=None):
        """Fields of a list, of an exact length or at least some length."""
        if not isinstance(self.value, list):
            self.fail(f"is {shown(self.value)}, not a list")
        count = len(self.value)
        if length is not None and count != length:
            self.fail(f"holds {count} value{'' if count == 1 else 's'}, not {length}")
        if least is not None and count < least:
            self.fail(f"holds {count} value{'' if count == 1 else 's'}, but must hold at least {least}")
        return [Field(self.file, value, f"{self.name}[{index}]") for index, value in enumerate(self.value)]

    def number(self, low=None, high=None):
        value = self.value
        if isinstance(value, bool) or not isinstance(value, (int, float, Fraction)) or not math.isfinite(value):
            self.fail(f"is {shown(value)}, not a number")
        if (low is not None and value < low) or (high is not None and value > high):
            self.fail(f"is {value!r}, but must be {bounds(low, high)}")
        return value

    def positive(self):
        value = self.number()
        if value <= 0:
            self.fail(f"is {value!r}, but must be above 0")
        return value

    def integer(self, low=None, high=None):
        value = self.value
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(f"is {shown(value)}, not an integer")
        if (low is not None and value < low) or (high is not None and value > high):
            self.fail(f"is {value}, but must be {bounds(low, high)}")
        return value

    def text(self, choices=None):
        value = self.value
        if not isinstance(value, str):
            self.fail(f"is {shown(value)}, not a text")
        if choices is not None and value not in choices:
            self.fail(f"is {shown(value)}, not one of {', '.join(choices)}")
        return value

    def null(self, reason):
        if self.value is not None:
            self.fail(f"is {shown(self.value)}, but {reason}")


class File:
    """A JSON file whose faults are raised as the reading module's own error."""

    def __init__(self, path, error, kind, missing=None, exact=False):
        self.path = Path(path)
        self.error = error
        self.kind = kind
        self.missing = missing or f"no such {kind}"
        self.exact = exact

    def read(self):
        """Return the top of the file as a field, which must be a JSON object."""
        if not self.path.is_file():
            raise self.error(f"{self.path}: {self.missing}")
        try:
            text = self.path.read_text()
        except UnicodeDecodeError:
            raise self.error(f"{self.path}: not a {self.kind}, it is not text") from None
        try:
            data = json.loads(text, parse_float=Fraction if self.exact else float)
        except json.JSONDecodeError as error:
            # an error at the end of the text means the file was cut short
            if not text[error.pos:].strip():
                raise self.error(f"{self.path}: not a {self.kind}, its JSON breaks off unfinished") from None
            raise self.error(f"{self.path}: not a {self.kind}, its JSON is garbled at line {error.lineno}, "
                             f"column {error.colno}") from None
        if not isinstance(data, dict):
            raise self.error(f"{self.path}: not a {self.kind}, it holds {shown(data)}, not a JSON object")
        return Field(self, data, "")


def read(path, error, kind, missing=None, exact=False):
    """Read a JSON file and return its top field, raising error with the file and the field named.

    With exact=True a decimal number is read as the Fraction of its text.
    """
    return File(path, error, kind, missing, exact).read()
