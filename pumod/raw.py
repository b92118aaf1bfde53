#-------------------------------------------------------------------------------
# raw.py  ngspice raw-file reader
#-------------------------------------------------------------------------------
"""Read the plots of an ngspice raw file (binary or ASCII, real or complex)."""

import numpy as np


class RawError(Exception):
    """The file is not a complete ngspice raw file."""


class Plot:
    def __init__(self, title, name, flags, names, data):
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    def __contains__(self, name):
        return name.lower() in self._index()

    def __getitem__(self, name):
        index = self._index()
        key = name.lower()
        if key not in index:
            raise KeyError(f"no vector {name!r} in plot {self.name!r}; it has {', '.join(self.names)}")
        return self.data[:, index[key]]

    def _index(self):
        return {n.lower(): i for i, n in enumerate(self.names)}


def _header(lines, path):
    fields = {}
    for line in lines:
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"{path}: header line without a colon: {line!r}")
        fields[key.strip().lower()] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawError(f"{path}: header has no '{key}' line")
    return fields


def _count(fields, key, path):
    try:
        value = int(fields[key])
    except ValueError:
        raise RawError(f"{path}: '{key}' is not a whole number: {fields[key]!r}") from None
    if value < 0:
        raise RawError(f"{path}: '{key}' is negative")
    return value


def read(path):
    """Return the list of plots in the raw file at path."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def _readline(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: file ends inside the header")
    try:
        text = blob[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header holds bytes that are not text") from None
    return text, end + 1


def _read_plot(blob, position, path):
    header = []
    while True:
        line, position = _readline(blob, position, path)
        if line.strip().lower() == "variables:":
            break
        if line.strip():
            header.append(line)
    fields = _header(header, path)
    variables = _count(fields, "no. variables", path)
    points = _count(fields, "no. points", path)
    if variables < 1:
        raise RawError(f"{path}: a plot without variables")
    flags = fields["flags"].lower().split()
    complex_data = "complex" in flags

    names = []
    for number in range(variables):
        line, position = _readline(blob, position, path)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(number):
            raise RawError(f"{path}: variable line {number} is garbled: {line!r}")
        names.append(parts[1])

    marker, position = _readline(blob, position, path)
    marker = marker.strip().lower()
    width = 2 if complex_data else 1
    if marker == "binary:":
        size = points * variables * width * 8
        chunk = blob[position:position + size]
        if len(chunk) != size:
            raise RawError(f"{path}: binary data truncated: {len(chunk)} of {size} bytes")
        values = np.frombuffer(chunk, dtype="<f8").reshape(points, variables * width)
        position += size
    elif marker == "values:":
        values, position = _read_ascii(blob, position, points, variables, complex_data, path)
    else:
        raise RawError(f"{path}: expected 'Binary:' or 'Values:', found {marker!r}")

    if complex_data:
        data = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        data = np.array(values, dtype=float)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: data holds NaN or infinite values")
    title = fields.get("title", "")
    return Plot(title, fields["plotname"], flags, names, data), position


def _read_ascii(blob, position, points, variables, complex_data, path):
    width = 2 if complex_data else 1
    values = np.empty((points, variables * width))
    for point in range(points):
        for variable in range(variables):
            while True:
                line, position = _readline(blob, position, path)
                if line.strip():
                    break
            parts = line.split()
            if variable == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise RawError(f"{path}: point {point} is garbled: {line!r}")
                text = parts[1]
            else:
                if len(parts) != 1:
                    raise RawError(f"{path}: point {point}, variable {variable} is garbled: {line!r}")
                text = parts[0]
            try:
                numbers = [float(x) for x in text.split(",")] if complex_data else [float(text)]
            except ValueError:
                raise RawError(f"{path}: not a number at point {point}: {text!r}") from None
            if len(numbers) != width:
                raise RawError(f"{path}: point {point} has {len(numbers)} parts, expected {width}")
            values[point, variable * width:(variable + 1) * width] = numbers
    return values, position


def read_one(path, plotname=None):
    """Return the only plot of path (or the one whose name starts with plotname)."""
    plots = read(path)
    if plotname is not None:
        plots = [p for p in plots if p.name.lower().startswith(plotname.lower())]
        if not plots:
            raise RawError(f"{path}: no plot named {plotname!r}")
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots where one was expected")
    return plots[0]
