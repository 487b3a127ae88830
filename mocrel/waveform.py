"""ngspice wrdata reader"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A wrdata file that cannot be read as a transient waveform."""


def read_wrdata(path, names=None):
    """Return time and {name: values} from a transient written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)

    # read the whole file
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    # find the header line
    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise WaveformError(f"{path}: empty file")
    header_line = first + 1
    header = lines[first].split()
    if _numeric(header[0]):
        raise WaveformError(
            f"{path}, line {header_line}: numbers where the vector names belong "
            "(set wr_vecnames before wrdata)")
    if header[0].lower() != "time":
        raise WaveformError(
            f"{path}, line {header_line}: first column is '{header[0]}', expected time")
    lowered = [name.lower() for name in header]
    repeated = sorted({name for name in lowered if lowered.count(name) > 1})
    if repeated:
        raise WaveformError(
            f"{path}, line {header_line}: column {repeated[0]} appears more than once "
            "(set wr_singlescale before wrdata)")

    # check the requested vectors
    if names is None:
        wanted = header[1:]
    else:
        wanted = [names] if isinstance(names, str) else list(names)
        for name in wanted:
            if name.lower() not in lowered:
                raise WaveformError(
                    f"{path}, line {header_line}: no vector {name} "
                    f"(the file has {', '.join(header)})")

    # convert the rows
    body = lines[first + 1:]
    if not any(line.strip() for line in body):
        raise WaveformError(f"{path}: header on line {header_line} but no data rows")
    try:
        table = np.loadtxt(body, comments=None, ndmin=2)
        if table.shape[1] != len(header):
            raise ValueError("wrong column count")
    except ValueError as error:
        _find_bad_field(path, header, body, header_line, error)

    # reject nan and inf
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise WaveformError(
            f"{path}, line {_line_of(body, row, header_line)}: "
            f"{header[column]} is {table[row, column]}")

    # check the time axis
    time = table[:, 0]
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        row = backwards[0] + 1
        raise WaveformError(
            f"{path}, line {_line_of(body, row, header_line)}: time {time[row]:.9g} "
            f"does not increase from {time[row - 1]:.9g}")

    columns = {name: table[:, lowered.index(name.lower())] for name in wanted}
    return time, columns


def _find_bad_field(path, header, body, header_line, error):
    for number, line in enumerate(body, header_line + 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}, line {number}: {len(fields)} fields, expected {len(header)}") from None
        for column, field in enumerate(fields):
            if not _numeric(field):
                raise WaveformError(
                    f"{path}, line {number}: field '{field}' of {header[column]} "
                    "is not a number") from None
    raise WaveformError(f"{path}: {error}") from None


def _line_of(body, row, header_line):
    filled = (number for number, line in enumerate(body, header_line + 1) if line.strip())
    return next(number for index, number in enumerate(filled) if index == row)


def _numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
