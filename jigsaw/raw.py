# ------------------------------------------------------------------------------
# raw.py   ngspice binary raw file reader
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return {vector name: array} of the first real plot, names in lower case."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields, names = {}, []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        key, sep, value = line.partition(":")
        if not sep:
            continue
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise RawError(f"{path}: header lists {len(names)} of {count} variables")
    start = marker + len(b"Binary:\n")
    if len(data) - start < 8 * count * points:
        raise RawError(f"{path}: holds {(len(data) - start) // 8} of {count * points} values")
    body = np.frombuffer(data, dtype="<f8", offset=start, count=count * points)
    table = body[: count * points].reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}
