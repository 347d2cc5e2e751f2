# ==============================================================================
# wrdata.py  reader for ngspice wrdata tables
# ==============================================================================
"""ngspice `wrdata` writes each vector as a pair of columns (scale, value).

With `set wr_singlescale` and `set wr_vecnames` it writes one scale column and
a header line of names. Both forms are read here.
"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file is missing, empty or cannot be read."""


def read(path, names=None):
    """Return a dict of numpy arrays, keyed by vector name.

    A file with a header line gives its own names. A file without one needs
    `names`, the value vectors in the order they were written; each value
    column must then follow its own scale column.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header = lines.pop(0)
    if not lines:
        raise WaveformError(f"{path}: header but no data")

    width = len(lines[0])
    rows = []
    for number, fields in enumerate(lines, start=2 if header else 1):
        if len(fields) != width:
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite value")

    # single scale with header; a complex vector is named twice, real then imaginary
    if header is not None:
        if len(header) != width:
            raise WaveformError(f"{path}: {len(header)} names for {width} columns")
        result = {}
        column = 0
        while column < width:
            name = header[column]
            if column + 1 < width and header[column + 1] == name:
                result[name] = table[:, column] + 1j * table[:, column + 1]
                column += 2
            else:
                if name in result:
                    raise WaveformError(f"{path}: vector {name} written twice")
                result[name] = table[:, column]
                column += 1
        return result

    # scale and value pairs
    if width % 2:
        raise WaveformError(f"{path}: odd column count {width} without a header")
    if names is None or len(names) != width // 2:
        raise WaveformError(f"{path}: {width // 2} vectors, names given for "
                            f"{0 if names is None else len(names)}")
    scale = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], scale):
            raise WaveformError(f"{path}: scale columns differ")
    result = {"scale": scale}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1]
    return result
