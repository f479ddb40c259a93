from pathlib import Path

import numpy as np

from wink.errors import SpiceDataError


class WrData(dict):
    """Vectors of one wrdata file by name, with the scale (time or frequency) first."""

    def __init__(self, path, scale, vectors):
        super().__init__(vectors)
        self.path = Path(path)
        self.scale = scale

    def __missing__(self, name):
        raise SpiceDataError(
            f"{self.path}: no vector '{name}' (has {', '.join(self)})"
        )


def read_wrdata(path, names=()):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceDataError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise SpiceDataError(f"{path}: not UTF-8 text (byte {error.start})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise SpiceDataError(f"{path}: file is empty")

    header_line, header = lines[0]
    columns = _columns(path, header)
    rows = lines[1:]
    if not rows:
        raise SpiceDataError(f"{path}: header but no data rows")

    # ROWS
    for number, fields in rows:
        if len(fields) != len(header):
            raise SpiceDataError(
                f"{path}:{number}: {len(fields)} values, header has {len(header)}"
            )
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            try:
                [float(field) for field in fields]
            except ValueError:
                raise SpiceDataError(f"{path}:{number}: non-numeric value in row") from None
        raise
    bad = ~np.isfinite(table).all(axis=1)
    if bad.any():
        number = rows[int(np.argmax(bad))][0]
        raise SpiceDataError(f"{path}:{number}: NaN or infinite value in row")

    # VECTORS
    vectors = {}
    for name, (first, is_complex) in columns.items():
        if is_complex:
            vectors[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            vectors[name] = table[:, first]
    data = WrData(path, header[0], vectors)
    missing = [name for name in names if name not in data]
    if missing:
        raise SpiceDataError(
            f"{path}: no vector {', '.join(missing)} (has {', '.join(data)})"
        )
    return data


def _columns(path, header):
    try:
        [float(field) for field in header]
    except ValueError:
        pass
    else:
        raise SpiceDataError(f"{path}: no header line of vector names (set wr_vecnames)")

    # ngspice writes a complex vector as two adjacent columns under the same name.
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise SpiceDataError(
                f"{path}: vector '{name}' appears twice (set wr_singlescale)"
            )
        is_complex = index + 1 < len(header) and header[index + 1] == name
        columns[name] = (index, is_complex)
        index += 2 if is_complex else 1
    return columns
