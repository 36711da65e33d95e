"""Reader for ngspice binary raw files."""

import numpy as np


class RawError(Exception):
    pass


class Waveforms:
    def __init__(self, title, names, data, plot=""):
        self.title = title
        self.names = names
        self.data = data
        self.plot = plot

    @property
    def operating_point(self):
        return self.plot.lower() == "operating point"

    @property
    def time(self):
        if self.operating_point:
            raise RawError("an operating point has no time axis")
        return self.data[:, 0]

    def shifted(self, offset):
        """The same waveforms with offset added to every time point."""
        data = self.data.copy()
        data[:, 0] += offset
        return Waveforms(self.title, self.names, data, self.plot)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise RawError(f"no vector {name} in raw file (has {', '.join(self.names)})")
        return self.data[:, self.names.index(key)]

    def __contains__(self, name):
        return name.lower() in self.names


def read_raw(path):
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no Binary section (only binary raw files are read)")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read")
    if len(names) != count:
        raise RawError(f"{path}: header lists {len(names)} of {count} variables")

    payload = blob[marker + len(b"Binary:\n"):]
    expected = points * count * 8
    if len(payload) < expected:
        raise RawError(f"{path}: truncated, {len(payload)} of {expected} data bytes")
    data = np.frombuffer(payload[:expected], dtype="<f8").reshape(points, count)
    plot = fields.get("Plotname", "")
    if plot.lower() == "operating point":
        if points != 1:
            raise RawError(f"{path}: an operating point with {points} points")
    elif points < 2 or names[0] != "time" or not np.all(np.diff(data[:, 0]) >= 0):
        raise RawError(f"{path}: time axis is not increasing")
    return Waveforms(fields.get("Title", ""), names, data.copy(), plot)
