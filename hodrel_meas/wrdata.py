import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError

ALIASES = {"inoise": ("inoise_spectrum",)}

# wrdata writes every value with printf's "% .8e"
NUMBER = re.compile(r"[-+]?\d\.\d+e[-+]\d+")
NOT_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)


@dataclass
class Table:
    path: Path
    names: list
    data: np.ndarray

    def __getitem__(self, name):
        return self.data[:, self.names.index(name)]

    @property
    def scale(self):
        return self.data[:, 0]


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    # ngspice ends every row with a newline, so a file without one was cut short
    if text.strip() and not text.endswith("\n"):
        raise MeasurementError(f"{path}: the last line has no newline, so the file is truncated")

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    names = lines[0][1].split()
    if any(_is_number(name) for name in names):
        raise MeasurementError(f"{path}: the first line is not a header of vector names")

    rows = [_parse_row(path, number, line, len(names)) for number, line in lines[1:]]
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")
    return names, np.array(rows)


def _parse_row(path, number, line, width):
    fields = line.split()
    if len(fields) != width:
        raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header names {width}")
    for field in fields:
        if NOT_FINITE.fullmatch(field):
            raise MeasurementError(f"{path}:{number}: NaN or infinity in '{line.strip()}'")
        if not NUMBER.fullmatch(field):
            raise MeasurementError(f"{path}:{number}: '{field}' is not a number as ngspice writes it")
    return [float(field) for field in fields]


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _matches(found, expected):
    found = found.lower()
    return found == expected or found in ALIASES.get(expected, ())


def read_table(path, scale, names, min_rows=2):
    header, data = read_wrdata(path)
    expected = [scale, *names]
    if len(header) != len(expected) or not all(map(_matches, header, expected)):
        hint = ""
        doubled = [a for a, b in zip(header, header[1:]) if a.lower() == b.lower()]
        if doubled:
            hint = f" ({doubled[0]} appears twice, so a complex vector was written)"
        raise MeasurementError(
            f"{path}: header '{' '.join(header)}' does not match '{' '.join(expected)}'{hint}")
    if len(data) < min_rows:
        raise MeasurementError(f"{path}: {len(data)} rows, at least {min_rows} are needed")

    steps = np.diff(data[:, 0])
    if scale == "frequency" and (data[0, 0] <= 0 or np.any(steps <= 0)):
        raise MeasurementError(f"{path}: frequencies are not positive and increasing")
    if scale == "time" and (np.any(steps < 0) or data[-1, 0] <= data[0, 0]):
        raise MeasurementError(f"{path}: time does not increase")
    return Table(path, list(expected), data)


def read_values(path):
    # an op plot's scale column is its first node, not a vector that the deck wrote, so drop it
    header, data = read_wrdata(path)
    if len(data) != 1:
        raise MeasurementError(f"{path}: {len(data)} rows where one operating point row is expected")
    if len(header) < 2:
        raise MeasurementError(f"{path}: no vector besides the scale column")
    return list(zip(header[1:], data[0][1:]))
