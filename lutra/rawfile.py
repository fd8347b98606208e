# ---------------------------------------------------------------------------
# rawfile.py  Reader for ngspice binary and ASCII raw files
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

END_SLACK = 1e-15


class RawFileError(ValueError):
    pass


class RawData:
    def __init__(self, path, title, plotname, names, columns):
        self.path = Path(path)
        self.title = title
        self.plotname = plotname
        self.names = names
        self._columns = columns

    def _key(self, name):
        key = name.strip().lower()
        if key in self._columns:
            return key
        if f"v({key})" in self._columns:
            return f"v({key})"
        if key.startswith("v(") and key.endswith(")") and key[2:-1] in self._columns:
            return key[2:-1]
        raise KeyError(f"{self.path}: no vector {name!r}")

    def __contains__(self, name):
        try:
            self._key(name)
        except KeyError:
            return False
        return True

    def __getitem__(self, name):
        return self._columns[self._key(name)]

    @property
    def time(self):
        return self["time"]


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------
def _fail(path, reason):
    raise RawFileError(f"{path}: {reason}")


def _header(path, text):
    fields = {}
    variables = []
    lines = text.split("\n")
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            variables = [entry.split() for entry in lines[number + 1:] if entry.strip()]
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip().lower()] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            _fail(path, f"header has no '{key}' line")
    flags = fields["flags"].lower().split()
    if flags != ["real"]:
        _fail(path, f"unsupported plot flags '{fields['flags']}' (only real, unpadded data is read)")
    try:
        nvars = int(fields["no. variables"])
        npoints = int(fields["no. points"])
    except ValueError:
        _fail(path, "variable or point count is not an integer")
    if nvars < 1 or npoints < 1:
        _fail(path, f"empty plot ({nvars} variables, {npoints} points)")
    if len(variables) != nvars or any(len(entry) < 3 for entry in variables):
        _fail(path, f"variables block lists {len(variables)} entries, header says {nvars}")
    if [entry[0] for entry in variables] != [str(index) for index in range(nvars)]:
        _fail(path, "variables block is not numbered 0 .. n-1")

    names = [entry[1].lower() for entry in variables]
    if len(set(names)) != nvars:
        _fail(path, "duplicate vector names")
    if names[0] != "time" or variables[0][2].lower() != "time":
        _fail(path, f"first vector is '{names[0]}', not the time axis")
    return fields.get("title", ""), fields["plotname"], names, npoints


# ---------------------------------------------------------------------------
# Checks shared by both formats
# ---------------------------------------------------------------------------
def _build(path, title, plotname, names, table, vectors, end_time):
    time = np.array(table[:, 0])
    if not np.all(np.isfinite(time)):
        _fail(path, "time axis holds a non-finite value")
    if time.size > 1 and not np.all(np.diff(time) > 0):
        point = int(np.flatnonzero(np.diff(time) <= 0)[0]) + 1
        _fail(path, f"time axis is not strictly increasing at point {point}")
    if end_time is not None and time[-1] < end_time - END_SLACK * abs(end_time):
        _fail(path, f"run ends at {time[-1]:.6e} s, short of {end_time:.6e} s")

    columns = {name: np.array(table[:, index]) for index, name in enumerate(names)}
    data = RawData(path, title, plotname, names, columns)
    for name in vectors or ():
        if name not in data:
            _fail(path, f"requested vector '{name}' is missing (has {', '.join(names)})")
    return data


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
def read(path, vectors=None, end_time=None):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        _fail(path, "missing or truncated header (no 'Binary:' line)")
    offset = marker + len(b"Binary:\n")
    text = blob[:marker].decode("ascii", errors="replace")
    title, plotname, names, npoints = _header(path, text)

    expected = offset + npoints * len(names) * 8
    if len(blob) != expected:
        _fail(path, f"size {len(blob)} bytes does not match header ({expected} bytes for "
                    f"{npoints} points of {len(names)} vectors)")

    # Native little-endian float64 records, one per time point
    table = np.frombuffer(blob, dtype="<f8", offset=offset).reshape(npoints, len(names))
    return _build(path, title, plotname, names, table, vectors, end_time)


def read_ascii(path, vectors=None, end_time=None):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error

    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        _fail(path, "missing or truncated header (no 'Values:' line)")
    title, plotname, names, npoints = _header(path, head)

    tokens = body.split()
    width = len(names) + 1
    if len(tokens) != npoints * width:
        _fail(path, f"{len(tokens)} values do not match header ({npoints} points of "
                    f"{len(names)} vectors)")
    try:
        table = np.array(tokens, dtype=np.float64).reshape(npoints, width)
    except ValueError as error:
        raise RawFileError(f"{path}: unreadable value ({error})") from error
    if not np.array_equal(table[:, 0], np.arange(npoints)):
        _fail(path, "point numbers are not 0 .. n-1")
    return _build(path, title, plotname, names, table[:, 1:], vectors, end_time)
