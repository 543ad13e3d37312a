"""Reader for ngspice binary raw files of real-valued analyses."""

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Return {vector name: numpy array} from an ngspice binary raw file (one plot, real data)."""
    with open(path, "rb") as handle:
        data = handle.read()

    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise RawFileError(f"{path}: no binary section")
    header = data[:split].decode("ascii", errors="strict").splitlines()
    body = data[split + len(marker):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawFileError(f"{path}: bad variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", "").split():
        raise RawFileError(f"{path}: complex data is not supported")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks variable or point count") from error
    if count != len(names) or count == 0:
        raise RawFileError(f"{path}: {len(names)} variables listed, header says {count}")
    if len(body) != 8 * count * points:
        raise RawFileError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")

    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
