# ==========================================================================
# rawfile.py  reader for ngspice binary raw files
# ==========================================================================

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path, names=None):
    """Vectors of the first real plot in an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no binary section (write it with filetype=binary)")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()

    fields, variables, listing = {}, [], False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawFileError(f"{path}: unreadable variable line {line!r}")
            variables.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise RawFileError(f"{path}: complex plots are not read here")
    if len(variables) != count or points < 1:
        raise RawFileError(f"{path}: {len(variables)} variables listed, {count} declared, {points} points")

    data = blob[marker + len(b"Binary:\n"):]
    if len(data) < count * points * 8:
        raise RawFileError(f"{path}: data holds {len(data)} bytes, {count * points * 8} expected")
    table = np.frombuffer(data, dtype="<f8", count=count * points).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinite values")

    vectors = {name: table[:, index].copy() for index, name in enumerate(variables)}
    for name in names or ():
        if name.lower() not in vectors:
            raise RawFileError(f"{path}: no vector {name!r}; there are {', '.join(variables)}")
    return vectors
