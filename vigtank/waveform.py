import numpy as np

from vigtank.measure import MeasureError


def _read(path, mode):
    try:
        with open(path, mode) as stream:
            content = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not content.strip():
        raise MeasureError(f"{path} is empty")
    return content


def _vectors(path, names, values):
    if not names or names[0] not in ("time", "frequency"):
        raise MeasureError(f"{path}: first vector is neither time nor frequency")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names (was wr_singlescale set?)")
    if values.shape[0] < 3:
        raise MeasureError(f"{path}: only {values.shape[0]} points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: holds NaN or inf")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} does not increase")
    return {name: values[:, column].copy() for column, name in enumerate(names)}


# WRDATA TABLE

def read_table(path):
    lines = _read(path, "r").splitlines()
    names = lines[0].lower().split()
    if not names:
        raise MeasureError(f"{path}: first line holds no vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    return _vectors(path, names, np.array(rows).reshape(-1, len(names)))


# BINARY RAW FILE

def read_raw(path):
    content = _read(path, "rb")
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no Binary: line, not a binary raw file")
    header = content[:marker].decode("latin-1").splitlines()

    fields = {}
    names = []
    for position, line in enumerate(header):
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            names = [entry.split()[1].lower() for entry in header[position + 1:] if entry.split()[1:]]
            break
        fields[key] = value.strip().lower()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: bad or missing header line {error}") from error
    if "real" not in fields.get("flags", "") or "complex" in fields["flags"]:
        raise MeasureError(f"{path}: only real data can be read, flags are {fields.get('flags')!r}")
    if len(names) != count or count < 1:
        raise MeasureError(f"{path}: {len(names)} variable names for {count} variables")

    data = content[marker + len(b"Binary:\n"):]
    size = 8 * count * points
    if len(data) < size:
        raise MeasureError(f"{path}: binary block cut off at {len(data)} of {size} bytes")
    if len(data) > size:
        raise MeasureError(f"{path}: {len(data) - size} bytes after the first plot")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    return _vectors(path, names, values)


# ngspice-45 names a subcircuit node v(x1.x2.n), some other releases write it bare as x1.x2.n
def node(vectors, name):
    name = name.lower()
    if name in ("0", "gnd"):
        return np.zeros_like(vectors["time"])
    for key in (f"v({name})", name):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"node {name} was not saved")
