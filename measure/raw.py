import os
import pathlib
import re

import numpy as np


class RawError(ValueError):
    pass


HEADER_KEYS = {
    "title", "date", "command", "plotname", "flags", "no. variables",
    "no. points", "dimensions", "option", "variables", "values", "binary",
}

HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")


class Raw:
    def __init__(self, path, plotname, names, types, data, is_complex):
        self.path = path
        self.plotname = plotname
        self.names = names
        self.types = types
        self.is_complex = is_complex
        self._data = data
        self._index = _alias_index(names)

    def __repr__(self):
        return f"Raw({self.path!r}, {self.plotname!r}, {len(self.names)} vectors, {self.points} points)"

    @property
    def points(self):
        return len(self._data[0])

    @property
    def time(self):
        scale = self._data[0]
        return scale.real.copy() if self.is_complex else scale

    scale = time

    def has(self, name):
        return _lookup(self._index, name) is not None

    def vector(self, name):
        position = _lookup(self._index, name)
        if position is None:
            raise RawError(f"{self.path}: no vector {name!r} in plot {self.plotname!r} "
                           f"({len(self.names)} vectors)")
        return self._data[position]

    def require_end(self, t_stop, rel=1e-6):
        end = self.time[-1]
        if end < t_stop * (1 - rel):
            raise RawError(f"{self.path}: the run stops at {end:.6g}, before {t_stop:.6g}")


def _alias_index(names):
    index = {}
    for position, name in enumerate(names):
        index[name] = position
    for position, name in enumerate(names):
        for alias in _aliases(name):
            index.setdefault(alias, position)
    return index


def _aliases(name):
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        return [match.group(1)]
    match = re.fullmatch(r"i\((.+)\)", name)
    if match:
        return [match.group(1) + "#branch"]
    if name.endswith("#branch"):
        return ["i(" + name[:-len("#branch")] + ")"]
    return []


def _lookup(index, name):
    key = re.sub(r"\s+", "", str(name)).lower()
    for candidate in [key] + _aliases(key) + ["v(" + key + ")"]:
        if candidate in index:
            return index[candidate]
    return None


def read(path):
    path = os.fspath(path)
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not content:
        raise RawError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(path, content, position)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot in raw file")
    return plots[-1]


def _read_plot(path, content, position):
    header = {}
    variables = None
    count = None
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut off before its Binary: or Values: line")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if variables is not None and len(variables) < count:
            variables.append(_variable(path, line, len(variables)))
            continue

        match = HEADER_LINE.match(line)
        if not match or match.group(1).strip().lower() not in HEADER_KEYS:
            raise RawError(f"{path}: garbled header line {line[:60]!r}")
        key = match.group(1).strip().lower()
        value = match.group(2).strip()

        if key == "variables":
            if "no. variables" not in header:
                raise RawError(f"{path}: Variables: before No. Variables:")
            count = _integer(path, header["no. variables"], "No. Variables")
            if count < 1:
                raise RawError(f"{path}: No. Variables is {count}")
            variables = []
            if value:
                variables.append(_variable(path, value, 0))
            continue

        if key in ("binary", "values"):
            if variables is None or len(variables) < count:
                raise RawError(f"{path}: {key.title()}: before every variable is listed")
            binary = key == "binary"
            break

        if key in ("command", "option"):
            continue
        if key in header:
            raise RawError(f"{path}: header line {match.group(1)}: given twice in one plot")
        header[key] = value

    for needed in ("plotname", "flags", "no. points"):
        if needed not in header:
            raise RawError(f"{path}: header has no {needed.title()}: line")
    flags = header["flags"].lower().split()
    if not flags or any(flag not in ("real", "complex", "padded", "unpadded") for flag in flags):
        raise RawError(f"{path}: unknown Flags: {header['flags']!r}")
    is_complex = "complex" in flags
    if is_complex and "real" in flags:
        raise RawError(f"{path}: Flags: says both real and complex")
    points = _integer(path, header["no. points"], "No. Points")
    if points < 1:
        raise RawError(f"{path}: plot {header['plotname']!r} has no points "
                       "(an unfinished run leaves No. Points at 0)")

    names = [name for name, _ in variables]
    if len(set(names)) != len(names):
        raise RawError(f"{path}: a vector name appears twice in plot {header['plotname']!r}")

    if binary:
        data, position = _binary(path, content, position, points, count, is_complex)
    else:
        data, position = _ascii(path, content, position, points, count, is_complex)

    _check_values(path, names, data, is_complex)
    for vector in data:
        vector.flags.writeable = False
    raw = Raw(path, header["plotname"], names, [kind for _, kind in variables], data, is_complex)
    return raw, position


def _integer(path, text, what):
    try:
        return int(text)
    except ValueError:
        raise RawError(f"{path}: {what}: is not a whole number ({text!r})") from None


def _variable(path, line, expected):
    fields = line.split()
    if len(fields) < 3 or fields[0] != str(expected):
        raise RawError(f"{path}: garbled variable line {line.strip()[:60]!r} "
                       f"(expected variable {expected})")
    return fields[1].lower(), fields[2].lower()


def _binary(path, content, position, points, count, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    block = content[position:position + size]
    if len(block) < size:
        whole = len(block) // (count * width * 8)
        raise RawError(f"{path}: binary data cut off after {whole} of {points} points")
    values = np.frombuffer(block, dtype="<f8").reshape(points, count, width)
    if is_complex:
        data = [values[:, k, 0] + 1j * values[:, k, 1] for k in range(count)]
    else:
        data = [values[:, k, 0].copy() for k in range(count)]
    position += size
    rest = content[position:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise RawError(f"{path}: {len(rest)} bytes after the last point "
                       "(No. Points does not match the data)")
    return data, position


def _ascii(path, content, position, points, count, is_complex):
    lines = []
    cursor = position
    while cursor < len(content):
        end = content.find(b"\n", cursor)
        if end < 0:
            raise RawError(f"{path}: values cut off in mid-line")
        line = content[cursor:end].decode("latin-1")
        if HEADER_LINE.match(line):
            break
        lines.append(line)
        cursor = end + 1

    tokens = " ".join(lines).split()
    need = points * (count + 1)
    if len(tokens) < need:
        whole = len(tokens) // (count + 1)
        raise RawError(f"{path}: values cut off after {whole} of {points} points")
    if len(tokens) > need:
        raise RawError(f"{path}: more values than No. Points ({points}) allows")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    numbers = table[:, 0] != np.array([str(point) for point in range(points)], dtype=object)
    if numbers.any():
        point = int(np.argmax(numbers))
        raise RawError(f"{path}: point {point} is numbered {table[point, 0]!r}")
    try:
        if is_complex:
            pairs = np.array([token.split(",") for token in table[:, 1:].ravel()], dtype=float)
            values = (pairs[:, 0] + 1j * pairs[:, 1]).reshape(points, count)
        else:
            values = table[:, 1:].astype(float)
    except ValueError:
        for point in range(points):
            for token in table[point, 1:]:
                _number(path, token, is_complex, point)
        raise RawError(f"{path}: garbled values") from None
    return [values[:, k].copy() for k in range(count)], cursor


def _number(path, token, is_complex, point):
    try:
        if is_complex:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawError(f"{path}: garbled value {token[:40]!r} at point {point}") from None


def _check_values(path, names, data, is_complex):
    # the scale's imaginary part is left uninitialised by some ngspice writers
    scale = data[0].real if is_complex else data[0]
    if not np.all(np.isfinite(scale)):
        raise RawError(f"{path}: non-finite value in the scale {names[0]!r}")
    for name, vector in zip(names[1:], data[1:]):
        if not np.all(np.isfinite(vector)):
            point = int(np.argmin(np.isfinite(vector)))
            raise RawError(f"{path}: non-finite value in {name!r} at point {point}")
    if names[0] == "time" and np.any(np.diff(scale) < 0):
        point = int(np.argmax(np.diff(scale) < 0)) + 1
        raise RawError(f"{path}: time runs backward at point {point}")


def find_one(folder, name):
    """The one file called name below folder; none or several is an error."""
    found = sorted(pathlib.Path(folder).rglob(name))
    if len(found) != 1:
        raise SystemExit(f"{folder}: expected one {name}, found {len(found)}")
    return found[0]


def read_one(folder, name):
    """The one raw file called name below folder, and its trace."""
    path = find_one(folder, name)
    return path, read(path)
