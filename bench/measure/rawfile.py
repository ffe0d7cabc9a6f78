import numpy as np

from bench.measure.waveform import WaveformError


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII rawfile (set filetype=ascii, then write), keyed by lower-case name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"{path} has no variable or point count") from error
    if "complex" in header.get("flags", ""):
        raise WaveformError(f"{path} holds complex data")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise WaveformError(f"{path} has a garbled variable line: {line.strip()}")
        names.append(fields[1].lower())
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise WaveformError(f"{path} has no Values section where expected")
    fields = " ".join(lines[index + 1:]).split()
    if len(fields) != points * (count + 1):
        raise WaveformError(f"{path} holds {len(fields)} numbers where {points * (count + 1)} were expected")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise WaveformError(f"{path} holds a value that is not a number") from error
    if names[0] != "time":
        raise WaveformError(f"{path} does not start with a time axis")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds nan or inf")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveformError(f"{path} has a time axis that does not rise")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path} names a vector twice")
    return {name: table[:, column] for column, name in enumerate(names)}
