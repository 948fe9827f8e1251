"""Read an ngspice binary raw file (one transient plot) into numpy arrays, and edge times from waveforms."""
import numpy as np


def read_raw(path):
    """Return {vector name (lower case): numpy array} of the first plot in an ngspice binary raw file."""
    with open(path, "rb") as f:
        data = f.read()
    marker = b"Binary:\n"
    head_end = data.find(marker)
    if head_end < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:head_end].decode("latin-1").splitlines()
    nvars = npoints = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data; a transient plot is expected")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise ValueError(f"{path}: header unreadable ({nvars} variables, {len(names)} names)")
    body = np.frombuffer(data, dtype="<f8", offset=head_end + len(marker))
    npoints = min(npoints, body.size // nvars)  # a run stopped early writes fewer points than announced
    table = body[: npoints * nvars].reshape(npoints, nvars)
    return {name: table[:, k].copy() for k, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level (rising or falling), linearly interpolated between points."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) * (t[idx + 1] - t[idx]) / (v1 - v0)
