"""Reader for ngspice raw files, binary or ASCII, real or complex."""

import numpy as np


class RawError(ValueError):
    pass


def _header(handle, path):
    fields = {}
    names = []
    while True:
        line = handle.readline()
        if not line:
            raise RawError(f"{path}: header ends before the data")
        text = line.decode("latin-1").rstrip("\r\n")
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(fields.get("no. variables", 0))
            if count <= 0:
                raise RawError(f"{path}: no variables declared")
            for _ in range(count):
                entry = handle.readline().decode("latin-1").split()
                if len(entry) < 3:
                    raise RawError(f"{path}: variable list is cut short")
                names.append(entry[1].lower())
            continue
        if key in ("binary", "values"):
            return fields, names, key
        fields[key] = value.strip()


def read(path):
    """Return the plots of a raw file as a list of dicts {name: numpy array}.

    A raw file whose data stops short of its declared points, or whose header
    is incomplete, raises RawError.
    """
    plots = []
    with open(path, "rb") as handle:
        while True:
            start = handle.tell()
            if not handle.read(1):
                break
            handle.seek(start)
            fields, names, kind = _header(handle, path)
            try:
                points = int(fields["no. points"])
            except (KeyError, ValueError):
                raise RawError(f"{path}: no point count in the header") from None
            complex_data = "complex" in fields.get("flags", "").lower()
            width = 2 if complex_data else 1
            if kind == "binary":
                count = points * len(names) * width
                block = handle.read(8 * count)
                if len(block) != 8 * count:
                    present = len(block) // (8 * len(names) * width)
                    raise RawError(f"{path}: {present} of {points} points present, "
                                   f"the file is truncated")
                data = np.frombuffer(block, dtype="<f8")
                data = data.reshape(points, len(names) * width)
            else:
                data = np.empty((points, len(names) * width))
                for row in range(points):
                    for column in range(len(names)):
                        line = handle.readline().decode("latin-1").split()
                        if not line:
                            raise RawError(f"{path}: {row} of {points} points present, "
                                           f"the file is truncated")
                        value = line[-1] if column else line[1] if len(line) > 1 else ""
                        parts = value.split(",")
                        if len(parts) != width:
                            raise RawError(f"{path}: unreadable value {value!r}")
                        data[row, column * width:(column + 1) * width] = [float(part) for part in parts]
            if complex_data:
                data = data[:, 0::2] + 1j * data[:, 1::2]
            plot = {name: data[:, index].copy() for index, name in enumerate(names)}
            plot["__name__"] = fields.get("plotname", "")
            plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def last(path, analysis="transient"):
    """The last plot of a raw file whose name holds analysis."""
    found = [plot for plot in read(path) if analysis.lower() in plot["__name__"].lower()]
    if not found:
        raise RawError(f"{path}: no {analysis} plot")
    return found[-1]
