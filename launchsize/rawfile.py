# ----------------------------------------------------------------------
# rawfile.py    reader of ngspice binary raw files
# ----------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    name: str
    names: list
    values: np.ndarray

    def __getitem__(self, name):
        try:
            return self.values[:, self.names.index(name)]
        except ValueError:
            raise RawFileError(f"plot {self.name!r} has no vector {name!r}") from None


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error}") from error

    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _read_plot(path, data, offset)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: no plots")
    return plots


def _read_plot(path, data, offset):
    marker = data.find(b"Binary:\n", offset)
    if marker < 0:
        raise RawFileError(f"{path}: no binary section after byte {offset}")
    header = data[offset:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawFileError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
        name = fields["Plotname"]
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header without {error}") from None
    if len(names) != count:
        raise RawFileError(f"{path}: {name} lists {len(names)} of {count} variables")

    # Complex plots store every vector, the scale too, as pairs
    complex_values = "complex" in flags
    width = 2 if complex_values else 1
    start = marker + len(b"Binary:\n")
    end = start + points * count * width * 8
    if end > len(data):
        raise RawFileError(f"{path}: {name} is cut short")
    values = np.frombuffer(data[start:end], dtype="<f8").reshape(points, count * width)
    if complex_values:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return Plot(name, names, values.copy()), end
