"""Readers of ngspice output: ASCII raw files (`set filetype=ascii` and `write`)."""

import numpy


class SpiceOutputError(Exception):
    pass


class Plot:
    def __init__(self, name, complex_values, names, data):
        self.name = name
        self.complex = complex_values
        self.names = names
        self.data = data

    def __getitem__(self, name):
        key = name.lower()
        for i, n in enumerate(self.names):
            if n.lower() == key:
                return self.data[:, i]
        raise SpiceOutputError(f"no vector {name} in plot '{self.name}' (has {', '.join(self.names)})")

    @property
    def scale(self):
        return self.data[:, 0]


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise SpiceOutputError(f"{where}: not a number: {text!r}") from None


def read_raw(path):
    """Every plot of an ASCII raw file; a short, garbled or empty file raises SpiceOutputError."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise SpiceOutputError(f"{path}: {err.strerror}") from None
    plots = []
    i = 0
    while i < len(lines):
        if not lines[i].strip():
            i += 1
            continue
        header = {}
        while i < len(lines) and not lines[i].startswith("Variables:"):
            if ":" not in lines[i]:
                raise SpiceOutputError(f"{path}:{i + 1}: not a raw-file header line: {lines[i]!r}")
            key, _, value = lines[i].partition(":")
            header[key.strip().lower()] = value.strip()
            i += 1
        for key in ("plotname", "flags", "no. variables", "no. points"):
            if key not in header:
                raise SpiceOutputError(f"{path}: header has no '{key}'")
        try:
            nvars = int(header["no. variables"])
            npoints = int(header["no. points"])
        except ValueError:
            raise SpiceOutputError(f"{path}: bad variable or point count") from None
        is_complex = "complex" in header["flags"]
        i += 1
        names = []
        for _ in range(nvars):
            if i >= len(lines):
                raise SpiceOutputError(f"{path}: variable list cut short")
            fields = lines[i].split()
            if len(fields) < 2:
                raise SpiceOutputError(f"{path}:{i + 1}: bad variable line {lines[i]!r}")
            names.append(fields[1])
            i += 1
        if i >= len(lines) or not lines[i].startswith("Values:"):
            raise SpiceOutputError(f"{path}: no 'Values:' section")
        i += 1
        tokens = []
        while i < len(lines) and not lines[i].startswith("Title:"):
            tokens.extend(lines[i].split())
            i += 1
        per_point = nvars + 1
        if len(tokens) != npoints * per_point:
            raise SpiceOutputError(
                f"{path}: plot '{header['plotname']}' has {len(tokens)} fields, "
                f"{npoints} points need {npoints * per_point}: the file is cut short or garbled")
        dtype = complex if is_complex else float
        data = numpy.empty((npoints, nvars), dtype=dtype)
        for p in range(npoints):
            row = tokens[p * per_point:(p + 1) * per_point]
            if _number(row[0], path) != p:
                raise SpiceOutputError(f"{path}: point {p} is numbered {row[0]}")
            for v, field in enumerate(row[1:]):
                if is_complex:
                    re, _, im = field.partition(",")
                    data[p, v] = complex(_number(re, path), _number(im, path))
                else:
                    data[p, v] = _number(field, path)
        if npoints == 0:
            raise SpiceOutputError(f"{path}: plot '{header['plotname']}' has no points")
        plots.append(Plot(header["plotname"], is_complex, names, data))
    if not plots:
        raise SpiceOutputError(f"{path}: no plot")
    return plots


def read_plot(path, kind=None):
    """The one plot of a raw file, or the first whose name contains kind."""
    plots = read_raw(path)
    if kind is None:
        return plots[0]
    for plot in plots:
        if kind.lower() in plot.name.lower():
            return plot
    raise SpiceOutputError(f"{path}: no plot named like '{kind}'")
