# ----------------------------------------------------------------------------
# wrdata.py   readers for ngspice wrdata text files
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from .errors import MeasurementError, increasing_scale

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def _is_number(token):
    return NUMBER.match(token) is not None


def _load_rows(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # Column names from `set wr_vecnames`
    header = None
    first_number, first_tokens = lines[0]
    if not any(_is_number(token) for token in first_tokens):
        header = first_tokens
        lines = lines[1:]
        if not lines:
            raise MeasurementError(f"{path}: a header line but no data")

    width = len(lines[0][1])
    if header is not None and len(header) != width:
        raise MeasurementError(
            f"{path}:{first_number}: header has {len(header)} names for {width} columns")

    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} columns where line {lines[0][0]} has {width}")
        for token in tokens:
            if not _is_number(token):
                raise MeasurementError(f"{path}:{number}: not a number: {token!r}")
        rows.append([float(token) for token in tokens])
    return path, header, np.array(rows, dtype=float)


def read_wrdata(path, count=None, complex_values=False, single_scale=False):
    """Return (scale, vectors, names) from a wrdata file.

    ngspice 45 writes every vector as its own scale column followed by the
    value (real) or by its real and imaginary parts (complex). With
    `set wr_singlescale` the scale is written once. `set wr_vecnames` adds a
    header line, whose names are returned, else names is None.
    """
    path, header, table = _load_rows(path)
    width = table.shape[1]
    per_vector = 2 if complex_values else 1
    kind = "complex" if complex_values else "real"

    if single_scale:
        if (width - 1) % per_vector or width == 1:
            raise MeasurementError(
                f"{path}: {width} columns do not fit one scale and {kind} vectors")
        found = (width - 1) // per_vector
        starts = [1 + per_vector * index for index in range(found)]
        scale_columns = [0]
    else:
        group = per_vector + 1
        if width % group:
            raise MeasurementError(
                f"{path}: {width} columns do not fit scale and {kind} value groups of {group}")
        found = width // group
        starts = [group * index + 1 for index in range(found)]
        scale_columns = [group * index for index in range(found)]

    if count is not None and found != count:
        raise MeasurementError(f"{path}: {found} {kind} vectors, {count} expected")

    scale = increasing_scale(table[:, 0], f"{path}: scale")
    for column in scale_columns[1:]:
        if not np.array_equal(table[:, column], table[:, 0]):
            raise MeasurementError(
                f"{path}: column {column + 1} should repeat the scale but differs; "
                f"check the real, complex and single-scale settings")

    vectors = []
    for start in starts:
        if complex_values:
            vectors.append(table[:, start] + 1j * table[:, start + 1])
        else:
            vectors.append(table[:, start].copy())

    names = None
    if header is not None:
        names = [header[start] for start in starts]
    return scale, vectors, names


def read_real(path, count=None, single_scale=False):
    scale, vectors, _ = read_wrdata(path, count, False, single_scale)
    return scale, vectors


def read_complex(path, count=None, single_scale=False):
    scale, vectors, _ = read_wrdata(path, count, True, single_scale)
    return scale, vectors
