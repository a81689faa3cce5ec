"""Readers for the files that ngspice 45 benches write into their run folder.

Two forms are accepted. A table comes from wrdata after `set wr_singlescale`
and `set wr_vecnames`, so it has one header line of vector names, the scale
first. A value list comes from `print all > FILE` in a plot of single values
(noise2), one `name = value` line each. Anything else is refused with a
SpiceDataError that names the file and line.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_A_NUMBER = re.compile(r"[-+]?nan", re.IGNORECASE)
VALUE_LINE = re.compile(r"(\S(?:.*\S)?) = (\S+)")


class SpiceDataError(Exception):
    """A bench output that is missing, garbled or unfit for its figure."""


def _read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceDataError(f"{path}: can't be read ({error})") from None
    if not text.strip():
        raise SpiceDataError(f"{path}: the file is empty")

    # ngspice ends every line, so a missing last newline means the file was cut
    if not text.endswith("\n"):
        raise SpiceDataError(f"{path}: the last line is incomplete (the file was cut short)")
    return path, text.split("\n")[:-1]


def parse_number(word, where):
    """The float of one ngspice number. NaN is returned as NaN, anything else that is not a number is refused."""
    if NUMBER.fullmatch(word):
        return float(word)
    if NOT_A_NUMBER.fullmatch(word):
        return math.nan
    raise SpiceDataError(f"{where}: '{word}' is not a number")


def read_table(path, scale=None, columns=None):
    """Read a wrdata table. Returns (names, data) with data of shape (points, len(names)).

    scale, when given, is the name that the first column must carry. columns, when
    given, is the number of vectors that must follow the scale. NaN and infinity are
    refused, as is a blank line between rows, which ngspice writes between the
    blocks of a nested sweep.
    """
    path, lines = _read_lines(path)
    while lines and not lines[-1].strip():
        lines.pop()

    header = lines[0].split()
    if any(NUMBER.fullmatch(word) for word in header):
        raise SpiceDataError(f"{path}: line 1 holds numbers, not vector names (set wr_vecnames before wrdata)")
    if scale is not None and header[0] != scale:
        raise SpiceDataError(f"{path}: the scale is '{header[0]}', not '{scale}'")
    if columns is not None and len(header) != columns + 1:
        raise SpiceDataError(f"{path}: {len(header) - 1} vectors follow the scale, not {columns} (set wr_singlescale before wrdata)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}: line {number}"
        words = line.split()
        if not words:
            raise SpiceDataError(f"{where}: blank line inside the table")
        if len(words) != len(header):
            raise SpiceDataError(f"{where}: {len(words)} fields where the header names {len(header)}")
        row = [parse_number(word, where) for word in words]
        if not all(math.isfinite(value) for value in row):
            raise SpiceDataError(f"{where}: holds NaN or an infinite value")
        rows.append(row)
    if not rows:
        raise SpiceDataError(f"{path}: the table has a header but no data")
    return header, np.array(rows, dtype=float)


def write_table(path, names, columns):
    """Write columns under names in the form that read_table accepts, as wrdata writes it."""
    columns = [np.asarray(column, dtype=float) for column in columns]
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_values(path):
    """Read the name = value lines of a print redirected to a file, in file order.

    A value of nan (as ngspice prints the root of a negative power) is kept, so
    that the caller can name the vector that holds it.
    """
    path, lines = _read_lines(path)
    values = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        where = f"{path}: line {number}"
        match = VALUE_LINE.fullmatch(line.strip())
        if not match:
            raise SpiceDataError(f"{where}: not a 'name = value' line")
        values.append((match[1], parse_number(match[2], where)))
    if not values:
        raise SpiceDataError(f"{path}: holds no values")
    return values


def input_path(arguments, name):
    """The file that a post script reads: its argument (a file or a folder), or the file name in $SIGNOFF_DIR."""
    if len(arguments) > 1:
        raise SpiceDataError(f"expected at most one argument, the file {name} or its folder")
    if arguments:
        given = Path(arguments[0])
        return given / name if given.is_dir() else given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SpiceDataError(f"SIGNOFF_DIR is not set and no file was given, so {name} can't be found")
    return Path(folder) / name


def run(main):
    """Run a post script's main(arguments), turning a SpiceDataError into a message on stderr and exit status 1."""
    try:
        main(sys.argv[1:])
    except SpiceDataError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
