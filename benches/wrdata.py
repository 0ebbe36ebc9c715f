"""Reader of the files that ngspice's wrdata writes, for the benches' post scripts."""

import pathlib

import numpy as np


class DataError(Exception):
    pass


def read(path, names=(), single_scale=False, rising=True, min_rows=2):
    """Vectors of a wrdata file, keyed by name where the file has a header (wr_vecnames).

    Without wr_singlescale every vector comes as a scale column and a value column. The
    scale is returned once, as "scale", and every pair must carry the same one. With
    single_scale the first column is the scale and keeps its own name. A file without a
    header keys its vectors by their position, counted from 1 after the scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")

    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header = lines.pop(0)
    width = len(header) if header else len(lines[0])
    if len(lines) < min_rows:
        raise DataError(f"{path}: only {len(lines)} rows")
    if width < 2 or any(len(line) != width for line in lines):
        raise DataError(f"{path}: rows do not match the header")
    try:
        rows = np.array([[float(field) for field in line] for line in lines], dtype=float)
    except ValueError as error:
        raise DataError(f"{path}: unreadable row ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: value not finite")

    if single_scale:
        scale_columns, value_columns = [0], list(range(1, width))
    else:
        if width % 2:
            raise DataError(f"{path}: {width} columns cannot be scale and value pairs")
        scale_columns, value_columns = list(range(0, width, 2)), list(range(1, width, 2))
    scale = rows[:, 0]
    for column in scale_columns[1:]:
        if not np.allclose(rows[:, column], scale, rtol=1e-9, atol=0):
            raise DataError(f"{path}: vectors on unequal scales")
    if rising and np.any(np.diff(scale) < 0):
        raise DataError(f"{path}: scale runs backwards")

    scale_name = header[0] if header and single_scale else "scale"
    vectors = {scale_name: scale}
    for position, column in enumerate(value_columns, start=1):
        vectors[header[column] if header else position] = rows[:, column]
    missing = [str(name) for name in names if name not in vectors]
    if missing:
        raise DataError(f"{path}: columns missing: {' '.join(missing)}")
    return vectors
