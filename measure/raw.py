from typing import NamedTuple

import numpy as np


class RawFileError(Exception):
    pass


class Plot(NamedTuple):
    name: str
    vectors: dict


def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ascii.

    Vectors are keyed by lower-case name. A complex plot holds complex arrays,
    except its scale (frequency), which is returned real.
    """
    path = str(path)
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: holds no plot")
    return plots


def only_plot(plots, holds, what, path="raw file"):
    """Return the one plot for which holds(plot) is true; what names its contents in the error."""
    found = [plot for plot in plots if holds(plot)]
    if not found:
        raise RawFileError(f"{path}: no plot holds {what}")
    if len(found) > 1:
        titles = ", ".join(repr(plot.name) for plot in found)
        raise RawFileError(f"{path}: several plots hold {what} ({titles})")
    return found[0]


def find_plot(plots, *names, path="raw file"):
    """Return the one plot that holds all the named vectors."""
    names = [name.lower() for name in names]
    return only_plot(plots, lambda plot: all(name in plot.vectors for name in names), ", ".join(names), path)


# A plot must start with Title and hold only known lines. This stops a point
# count that is too high from reading into the next plot and carrying on.
HEADER_KEYS = {
    "title", "date", "command", "option", "plotname", "flags", "no. variables",
    "no. points", "dimensions", "variables", "binary", "values",
}


def _next_line(data, position):
    if position >= len(data):
        return None, position
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(fields, key, path):
    if key not in fields:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        value = int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: bad '{key}' value {fields[key]!r}") from None
    if value < 1:
        raise RawFileError(f"{path}: '{key}' is {value}")
    return value


def _read_plot(data, position, path):
    fields = {}
    names = None
    while True:
        line, position = _next_line(data, position)
        if line is None or position > len(data):
            raise RawFileError(f"{path}: header cut short")
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: bad header line {line[:60]!r}")
        if not fields and key != "title":
            raise RawFileError(f"{path}: plot header does not start with a Title line")
        if key == "variables":
            names, position = _read_variables(data, position, fields, path)
        elif key in ("binary", "values"):
            break
        else:
            fields.setdefault(key, value.strip())

    plotname = fields.get("plotname")
    if plotname is None:
        raise RawFileError(f"{path}: header has no 'plotname' line")
    if names is None:
        raise RawFileError(f"{path}: plot {plotname!r} has no Variables section")
    if "flags" not in fields:
        raise RawFileError(f"{path}: header has no 'flags' line")
    flags = fields["flags"].lower().split()
    unknown = [flag for flag in flags if flag not in ("real", "complex", "padded")]
    if unknown or flags.count("real") + flags.count("complex") != 1:
        raise RawFileError(f"{path}: plot {plotname!r} has unknown flags {fields['flags']!r}")
    is_complex = "complex" in flags
    points = _count(fields, "no. points", path)

    where = f"{path}: plot {plotname!r}"
    if key == "binary":
        table, position = _read_binary(data, position, points, len(names), is_complex, where)
    else:
        table, position = _read_ascii(data, position, points, len(names), is_complex, where)

    # ngspice writes a vector twice when it is named twice in a write command.
    # Copies that agree are merged.
    vectors = {}
    for column, name in enumerate(names):
        if name in vectors and not np.array_equal(vectors[name], table[:, column]):
            raise RawFileError(f"{where}: vector {name!r} appears twice with different values")
        vectors[name] = table[:, column].copy()
    if is_complex:
        # ngspice's batch rawfile (-r) leaves the imaginary part of the frequency
        # unset, so it holds whatever was in memory. Only the real part is read.
        vectors[names[0]] = vectors[names[0]].real.copy()
    for name, vector in vectors.items():
        if not np.all(np.isfinite(vector)):
            raise RawFileError(f"{where}: non-finite value in vector {name!r}")
    return Plot(plotname, vectors), position


def _read_variables(data, position, fields, path):
    count = _count(fields, "no. variables", path)
    names = []
    for index in range(count):
        line, position = _next_line(data, position)
        if line is None or position > len(data):
            raise RawFileError(f"{path}: header cut short in the Variables section")
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {line!r}, expected variable {index}")
        names.append(words[1].lower())
    return names, position


def _read_binary(data, position, points, variables, is_complex, where):
    width = 2 if is_complex else 1
    size = points * variables * width * 8
    if position + size > len(data):
        held = (len(data) - position) // (variables * width * 8)
        raise RawFileError(f"{where}: truncated, {held} of {points} points present")
    table = np.frombuffer(data, dtype="<c16" if is_complex else "<f8", count=points * variables, offset=position)
    return table.reshape(points, variables).astype(complex if is_complex else float), position + size


def _read_ascii(data, position, points, variables, is_complex, where):
    table = np.zeros((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        for variable in range(variables):
            line = ""
            while not line.strip():
                line, position = _next_line(data, position)
                if line is None:
                    raise RawFileError(f"{where}: truncated, {point} of {points} points present")
            words = line.split()
            if variable == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawFileError(f"{where}: expected point {point} of {points}, found {line.strip()!r}")
                words = words[1:]
            if len(words) != 1:
                raise RawFileError(f"{where}: bad value line {line.strip()!r} at point {point}")
            table[point, variable] = _parse_value(words[0], is_complex, where)
    return table, position


def _parse_value(text, is_complex, where):
    parts = text.split(",")
    try:
        if is_complex and len(parts) == 2:
            return complex(float(parts[0]), float(parts[1]))
        if not is_complex and len(parts) == 1:
            return float(parts[0])
    except ValueError:
        pass
    raise RawFileError(f"{where}: bad value {text!r}")
