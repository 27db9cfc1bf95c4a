"""Reader for ngspice raw files (binary or ASCII, real or complex, several plots)."""

import numpy as np


class RawFileError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, vectors):
        self.title = title
        self.name = name
        self.vectors = vectors

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise RawFileError(f"no vector {key!r} in plot {self.name!r}") from None

    def __contains__(self, key):
        return key.lower() in self.vectors

    def __repr__(self):
        return f"Plot({self.name!r}, {len(self.vectors)} vectors)"


HEADER_KEYS = ("title", "date", "command", "option", "plotname", "flags",
               "no. variables", "no. points")


def read_raw(path):
    with open(path, "rb") as handle:
        return parse_raw(handle.read())


def parse_raw(data):
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _parse_plot(data, position)
        plots.append(plot)
    if not plots:
        raise RawFileError("raw file holds no plot")
    return plots


def plot_named(plots, prefix):
    """The one plot whose name starts with prefix (case-insensitive), e.g. 'transient'."""
    found = [plot for plot in plots if plot.name.lower().startswith(prefix.lower())]
    if len(found) != 1:
        raise RawFileError(f"{len(found)} plots named {prefix!r}, expected one")
    return found[0]


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError("raw file ends in mid-line")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _parse_plot(data, position):
    header = {}
    names = []

    # header
    while True:
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"unreadable header line {line!r}")
        if key in HEADER_KEYS:
            header[key] = value.strip()
        elif key == "variables":
            names, position = _read_variables(data, position)
        elif key in ("binary", "values"):
            break
        else:
            raise RawFileError(f"unknown header {line!r}")

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(f"header has no {required!r}")
    name = header["plotname"]
    flags = header["flags"].lower().split()
    if not flags or flags[0] not in ("real", "complex") or not set(flags[1:]) <= {"padded"}:
        raise RawFileError(f"unsupported flags {header['flags']!r}")
    is_complex = flags[0] == "complex"
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except ValueError:
        raise RawFileError(f"unreadable counts in plot {name!r}") from None
    if points < 1:
        raise RawFileError(f"plot {name!r} has no points")
    if len(names) != count:
        raise RawFileError(f"{len(names)} variables listed in plot {name!r}, header says {count}")

    # data
    if key == "binary":
        width = 16 if is_complex else 8
        size = count * points * width
        if position + size > len(data):
            raise RawFileError(f"binary data truncated in plot {name!r}")
        table = np.frombuffer(data, "<f8", size // 8, position)
        if is_complex:
            table = table[0::2] + 1j * table[1::2]
        table = table.reshape(points, count)
        position += size
    else:
        table, position = _read_values(data, position, points, count, is_complex)

    if not np.isfinite(table).all():
        raise RawFileError(f"non-finite value in plot {name!r}")
    vectors = {variable: np.array(table[:, column]) for column, variable in enumerate(names)}
    if "frequency" in vectors and not vectors["frequency"].imag.any():
        vectors["frequency"] = vectors["frequency"].real
    return Plot(header.get("title", ""), name, vectors), position


def _read_variables(data, position):
    names = []
    while True:
        line, after = _next_line(data, position)
        fields = line.split()
        if not line[:1].isspace() or len(fields) < 3 or not fields[0].isdigit():
            return names, position
        if int(fields[0]) != len(names):
            raise RawFileError(f"variable {fields[0]} out of order")
        variable = fields[1].lower()
        if variable in names:
            raise RawFileError(f"variable {variable!r} listed twice")
        names.append(variable)
        position = after


def _read_values(data, position, points, count, is_complex):
    table = np.empty((points, count), complex if is_complex else float)
    for point in range(points):
        for column in range(count):
            while True:
                if position >= len(data):
                    raise RawFileError(f"ASCII data truncated at point {point}")
                line, position = _next_line(data, position)
                if line.strip():
                    break
            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"expected point {point}, read {line!r}")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawFileError(f"unreadable value line {line!r}")
            try:
                if is_complex:
                    real, imag = fields[0].split(",")
                    table[point, column] = complex(float(real), float(imag))
                else:
                    table[point, column] = float(fields[0])
            except ValueError:
                raise RawFileError(f"unreadable value {fields[0]!r}") from None
    return table, position
