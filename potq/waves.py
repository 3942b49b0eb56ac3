"""Reading of ngspice wrdata tables and the shared main of the post scripts."""

import math
import os
import sys

import numpy as np

from potq import MeasureError

SCALES = ("time", "frequency")


def _header_fields(header, scale):
    """Group the header names into (name, width) fields after the scale.

    A complex vector appears as two equal names in a row (real, imaginary).
    """
    if not header:
        raise MeasureError("empty header line")
    if header[0].lower() != scale:
        raise MeasureError(f"header starts with {header[0]!r}, expected {scale!r}")

    fields = []
    index = 1
    while index < len(header):
        name = header[index].lower()
        if name in SCALES:
            raise MeasureError(f"scale {name!r} repeats in the header (write with wr_singlescale)")
        if index + 1 < len(header) and header[index + 1].lower() == name:
            fields.append((name, 2))
            index += 2
        else:
            fields.append((name, 1))
            index += 1
    return fields


def read_table(path, columns, scale="time"):
    """Read a wrdata file into {name: array}, with the scale under its own name.

    Every row must parse and be finite, and the scale must rise strictly.
    """
    file_name = os.path.basename(path)
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{file_name} is empty")
    header = numbered[0][1]
    fields = _header_fields(header, scale)

    names = [name for name, _ in fields]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise MeasureError(f"{file_name} has no column {', '.join(missing)} (found {', '.join(names)})")

    rows = []
    for number, tokens in numbered[1:]:
        if len(tokens) != len(header):
            raise MeasureError(f"{file_name} line {number}: {len(tokens)} fields, expected {len(header)}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{file_name} line {number}: unparsable value in {' '.join(tokens)!r}") from None
        bad = [header[i] for i, value in enumerate(values) if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"{file_name} line {number}: non-finite value in column {bad[0]}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{file_name} holds {len(rows)} data rows")
    data = np.array(rows)

    axis = data[:, 0]
    if np.any(np.diff(axis) <= 0):
        row = int(np.argmax(np.diff(axis) <= 0)) + 2
        raise MeasureError(f"{file_name}: {scale} does not rise at data row {row}")

    table = {scale: axis}
    position = 1
    for name, width in fields:
        if width == 2:
            table[name] = data[:, position] + 1j * data[:, position + 1]
        else:
            table[name] = data[:, position]
        position += width
    return table


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def run_post(file_name, columns, figures, scale="time"):
    """Read SIGNOFF_DIR/file_name, print `name = value` lines, return the exit code."""
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        table = read_table(os.path.join(folder, file_name), columns, scale)
        results = figures(table)
        for name, value in results.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{file_name}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except Exception as error:  # a crash must still give one line and exit 1
        reason = " ".join(str(error).split())
        print(f"{file_name}: {type(error).__name__}: {reason}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {_format(value)}")
    return 0
