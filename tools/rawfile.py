# ======================================================================
# rawfile.py
# ngspice raw file reader, binary and ASCII
# ======================================================================
"""Read ngspice raw files: binary or ASCII, real or complex, one or more plots.

read(path) returns a list of Plot; any defect raises RawError with a one-line reason.
"""

import numpy as np

# header keys ngspice writes before "Variables:"
KNOWN_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables",
              "no. points", "dimensions", "option", "options"}
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}


class RawError(Exception):
    """A raw file that cannot be trusted."""


class Plot:
    """One plot of a raw file: header fields and its vectors."""

    def __init__(self, plotname, flags, names, types, data):
        self.plotname = plotname
        self.flags = flags
        self.is_complex = "complex" in flags
        self.names = names
        self.types = types
        self.data = data
        self.points = len(data[names[0]]) if names else 0

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        # ngspice writes the complex scale with a zero imaginary part
        return np.real(self.data[self.names[0]])

    def find(self, name):
        """Stored name of vector NAME, as written or as v(NAME) / i(NAME); None if absent."""
        key = name.lower()
        if key in self.data:
            return key
        found = [form for form in ("v(%s)" % key, "i(%s)" % key) if form in self.data]
        if len(found) > 1:
            raise RawError("vector %s is ambiguous (%s)" % (name, ", ".join(found)))
        return found[0] if found else None

    def vector(self, name):
        stored = self.find(name)
        if stored is None:
            raise RawError("missing vector %s in plot '%s'" % (name, self.plotname))
        return self.data[stored]


def read(path):
    """All plots of the raw file at PATH."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except FileNotFoundError:
        raise RawError("missing file")
    except OSError as error:
        raise RawError("unreadable file (%s)" % error.strerror)
    if not blob:
        raise RawError("empty file")
    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, len(plots) + 1)
        plots.append(plot)
    return plots


def _line(blob, position):
    """Next text line from POSITION, and the position after it."""
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError("file ends inside the header")
    try:
        text = blob[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError("garbled header, bytes that are not text")
    return text.rstrip("\r"), end + 1


def _integer(text, what):
    try:
        value = int(text.strip())
    except ValueError:
        raise RawError("garbled header, %s '%s'" % (what, text.strip()))
    if value < 0:
        raise RawError("garbled header, %s %d" % (what, value))
    return value


def _read_plot(blob, position, number):
    fields = {}
    where = "plot %d" % number
    while True:
        text, position = _line(blob, position)
        if text.strip() == "" and not fields:
            continue
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon or (key not in KNOWN_KEYS and key != "variables"):
            raise RawError("garbled header in %s, unparsed line '%s'" % (where, text[:60]))
        if key == "variables":
            break
        fields[key] = value.strip()
    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in fields:
            raise RawError("garbled header in %s, no '%s' line" % (where, needed))
    flags = fields["flags"].lower().split()
    if any(flag not in KNOWN_FLAGS for flag in flags) or \
            ("real" in flags) == ("complex" in flags):
        raise RawError("garbled header in %s, flags '%s'" % (where, fields["flags"]))
    is_complex = "complex" in flags
    variables = _integer(fields["no. variables"], "No. Variables")
    points = _integer(fields["no. points"], "No. Points")
    if variables < 1:
        raise RawError("garbled header in %s, no variables" % where)

    names, types = [], []
    for index in range(variables):
        text, position = _line(blob, position)
        words = text.split()
        if len(words) < 3 or words[0] != str(index) or \
                any("=" not in word for word in words[3:]):
            raise RawError("garbled header in %s, variable line '%s'" % (where, text[:60]))
        name = words[1].lower()
        if name in names:
            raise RawError("garbled header in %s, vector %s twice" % (where, name))
        names.append(name)
        types.append(words[2].lower())

    text, position = _line(blob, position)
    marker = text.strip().lower()
    if marker == "binary:":
        values, position = _binary(blob, position, variables, points, is_complex, where)
    elif marker == "values:":
        values, position = _ascii(blob, position, variables, points, is_complex, where)
    else:
        raise RawError("garbled header in %s, '%s' where Binary or Values belongs"
                       % (where, text[:60]))

    data = {}
    for index, name in enumerate(names):
        column = values[:, index]
        bad = ~np.isfinite(column)
        if bad.any():
            raise RawError("garbled values in %s, NaN or Inf in %s at point %d"
                           % (where, name, int(np.argmax(bad))))
        data[name] = column
    if is_complex and points and np.any(np.imag(data[names[0]]) != 0):
        raise RawError("garbled values in %s, complex scale %s" % (where, names[0]))
    return Plot(fields["plotname"], flags, names, types, data), position


def _binary(blob, position, variables, points, is_complex, where):
    width = 16 if is_complex else 8
    needed = points * variables * width
    have = len(blob) - position
    if have < needed:
        if have % width:
            raise RawError("truncated in %s, cut mid-value (%d of %d bytes)"
                           % (where, have, needed))
        raise RawError("truncated in %s, %d of %d points"
                       % (where, have // (variables * width), points))
    raw = np.frombuffer(blob, dtype="<f8", count=needed // 8, offset=position)
    if is_complex:
        raw = raw[0::2] + 1j * raw[1::2]
    values = raw.reshape(points, variables)
    position += needed
    if position < len(blob) and not blob.startswith(b"Title:", position):
        raise RawError("garbled in %s, %d bytes after the last point that start no plot"
                       % (where, len(blob) - position))
    return values, position


def _number(word, is_complex, where, line_number):
    try:
        if is_complex:
            real, comma, imaginary = word.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        if "," in word:
            raise ValueError
        return float(word)
    except ValueError:
        kind = "complex" if is_complex else "real"
        raise RawError("garbled values in %s, line %d '%s' is no %s number"
                       % (where, line_number, word[:40], kind))


def _ascii(blob, position, variables, points, is_complex, where):
    end = len(blob)
    following = blob.find(b"\nTitle:", position)
    if following >= 0:
        end = following + 1
    body = blob[position:end]
    if body and not body.endswith(b"\n"):
        raise RawError("truncated in %s, cut mid-value (no line end)" % where)
    try:
        lines = body.decode("ascii").split("\n")
    except UnicodeDecodeError:
        raise RawError("garbled values in %s, bytes that are not text" % where)
    values = np.zeros((points, variables), dtype=complex if is_complex else float)
    point, column = 0, variables
    for line_number, text in enumerate(lines, start=1):
        words = text.split()
        if not words:
            continue
        if column == variables:
            # a point starts with its index
            if point >= points:
                raise RawError("garbled values in %s, more than %d points" % (where, points))
            if len(words) != 2 or words[0] != str(point):
                raise RawError("garbled values in %s, line %d '%s' where point %d belongs"
                               % (where, line_number, text.strip()[:40], point))
            values[point, 0] = _number(words[1], is_complex, where, line_number)
            column = 1
        else:
            if len(words) != 1:
                raise RawError("garbled values in %s, line %d '%s'"
                               % (where, line_number, text.strip()[:40]))
            values[point, column] = _number(words[0], is_complex, where, line_number)
            column += 1
        if column == variables:
            point += 1
    if point < points or column != variables:
        raise RawError("truncated in %s, %d of %d points" % (where, point, points))
    return values, end
