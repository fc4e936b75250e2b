"""Ngspice raw file reader."""

import numpy

from ferband_meas.checks import MeasureError

MARKERS = ("Binary:", "Values:")


def read_raw(path):
    """Read one real transient plot of an ngspice raw file (binary or ascii) into {name: array}."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from None
    header, marker, body = split_header(path, data)
    names, points = parse_header(path, header)
    if marker == "Binary:":
        table = binary_values(path, body, len(names), points)
    else:
        table = ascii_values(path, body, len(names), points)
    check_values(path, names, table)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def split_header(path, data):
    """Split the file at its Binary: or Values: line."""
    lines = []
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.strip() in MARKERS:
            return lines, line.strip(), data[position:]
        lines.append(line)
    if not data:
        raise MeasureError(f"{path}: empty raw file")
    raise MeasureError(f"{path}: no Binary: or Values: line (not a raw file, or header cut short)")


def parse_header(path, lines):
    """Return the variable names and the point count of a raw-file header."""
    fields = {}
    variables = []
    in_variables = False
    for line in lines:
        if in_variables and line[:1] in (" ", "\t"):
            variables.append(line.split())
            continue
        in_variables = False
        key, colon, value = line.partition(":")
        if not colon:
            if line.strip():
                raise MeasureError(f"{path}: garbled header line {line!r}")
            continue
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
            if value.strip():
                variables.append(value.split())
        elif key in fields and key in ("plotname", "no. points", "no. variables", "flags"):
            raise MeasureError(f"{path}: more than one plot; one transient plot expected")
        else:
            fields[key] = value.strip()
    flags = fields.get("flags", "").lower().split()
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data not supported")
    if "real" not in flags:
        raise MeasureError(f"{path}: Flags line missing or not 'real' ({fields.get('flags')!r})")
    count = header_count(path, fields, "no. variables")
    points = header_count(path, fields, "no. points")
    names = variable_names(path, variables, count)
    if count < 2:
        raise MeasureError(f"{path}: {count} variable(s); time and at least one signal expected")
    if points < 1:
        raise MeasureError(f"{path}: header says {points} points")
    return names, points


def header_count(path, fields, key):
    """Return a whole-number header field."""
    text = fields.get(key)
    if text is None:
        raise MeasureError(f"{path}: header has no '{key}' line")
    try:
        return int(text)
    except ValueError:
        raise MeasureError(f"{path}: garbled '{key}' value {text!r}") from None


def variable_names(path, variables, count):
    """Check the Variables: list and return its lower-cased names."""
    if len(variables) != count:
        raise MeasureError(f"{path}: header lists {len(variables)} variables, No. Variables says {count}")
    names = []
    for index, fields in enumerate(variables):
        if len(fields) < 3 or fields[0] != str(index):
            raise MeasureError(f"{path}: garbled variable line {' '.join(fields)!r}")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated variable names in {names}")
    if names[0] != "time":
        raise MeasureError(f"{path}: not transient data (first variable is {names[0]!r}, not 'time')")
    return names


def binary_values(path, body, count, points):
    """Decode the float64 table of a binary raw file."""
    row = 8 * count
    expected = row * points
    if len(body) < expected:
        raise MeasureError(
            f"{path}: file cut short: header says {points} points, found {len(body) // row}"
        )
    if len(body) > expected:
        extra = body[expected:]
        if extra.lstrip().startswith(b"Title:"):
            raise MeasureError(f"{path}: more than one plot; one transient plot expected")
        raise MeasureError(f"{path}: {len(extra)} bytes after the {points} points of the header")
    return numpy.frombuffer(body, dtype="<f8").reshape(points, count)


def ascii_values(path, body, count, points):
    """Parse the text table of an ascii raw file."""
    text = body.decode("latin-1")
    if "Title:" in text:
        raise MeasureError(f"{path}: more than one plot; one transient plot expected")
    tokens = text.split()
    row = count + 1
    if len(tokens) < row * points:
        found = len(tokens) // row
        raise MeasureError(f"{path}: file cut short: header says {points} points, found {found}")
    if len(tokens) != row * points:
        extra = len(tokens) - row * points
        raise MeasureError(f"{path}: {extra} values after the {points} points of the header")
    try:
        table = numpy.array(tokens, dtype=float).reshape(points, row)
    except ValueError:
        bad = next(token for token in tokens if not is_float(token))
        raise MeasureError(f"{path}: garbled value {bad!r} in Values:") from None
    indices = table[:, 0]
    wrong = numpy.flatnonzero(indices != numpy.arange(points))
    if wrong.size:
        raise MeasureError(f"{path}: point {wrong[0]} is numbered {tokens[wrong[0] * row]!r}")
    return table[:, 1:]


def is_float(token):
    """True when token reads as a float."""
    try:
        float(token)
    except ValueError:
        return False
    return True


def check_values(path, names, table):
    """Raise on NaN or inf anywhere, or time running backwards."""
    bad = numpy.argwhere(~numpy.isfinite(table))
    if bad.size:
        point, index = bad[0]
        raise MeasureError(f"{path}: {names[index]} is {table[point, index]} at point {point}")
    steps = numpy.diff(table[:, 0])
    back = numpy.flatnonzero(steps < 0)
    if back.size:
        point = back[0] + 1
        raise MeasureError(
            f"{path}: time runs backwards at point {point} "
            f"({table[point - 1, 0]!r} then {table[point, 0]!r})"
        )
