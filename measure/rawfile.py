import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Read an ngspice binary raw file of real transient data into a dict of arrays."""
    with open(path, "rb") as handle:
        blob = handle.read()

    marker = b"Binary:\n"
    split = blob.find(marker)
    if split < 0:
        raise RawFileError(f"{path}: no 'Binary:' section, not an ngspice binary raw file")
    try:
        header = blob[:split].decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: header is not text") from error
    data = blob[split + len(marker):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawFileError(f"{path}: unreadable variable line {line!r}")
            if int(parts[0]) != len(names):
                raise RawFileError(f"{path}: variable index {parts[0]} out of order")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
            continue
        fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not transient data")
    try:
        count_vars = int(fields["No. Variables"])
        count_points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks the variable or point count") from error
    if count_vars != len(names) or count_vars < 2:
        raise RawFileError(f"{path}: {len(names)} variables listed, header says {count_vars}")
    if count_points < 2:
        raise RawFileError(f"{path}: only {count_points} points")

    expected = count_vars * count_points * 8
    if len(data) < expected:
        raise RawFileError(f"{path}: truncated, {len(data)} of {expected} data bytes")
    if len(data) > expected:
        raise RawFileError(f"{path}: {len(data) - expected} bytes after the last point")

    table = np.frombuffer(data, dtype="<f8").reshape(count_points, count_vars)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinite values")
    if names[0] != "time":
        raise RawFileError(f"{path}: first variable is {names[0]!r}, not time")
    if np.any(np.diff(table[:, 0]) < 0):
        raise RawFileError(f"{path}: time runs backwards, the file is garbled")

    return {name: table[:, index].copy() for index, name in enumerate(names)}


def signal(waves, name):
    key = name.lower()
    if key in waves:
        return waves[key]
    if f"v({key})" in waves:
        return waves[f"v({key})"]
    raise RawFileError(f"waveform {name!r} missing; have {sorted(waves)}")
