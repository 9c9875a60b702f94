# ==============================================================================
# rawfile.py - reader for ngspice raw files
# ==============================================================================
"""Read the vectors of one ngspice raw file, binary or ASCII.

Only the vectors that are asked for are returned. Any header line that is not
understood, a missing vector or a data block shorter than the header promises
raises RawFileError, so a damaged run never turns into a figure.
"""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables",
               "No. Points", "Option", "Offset")


def _parse_header(lines, path):
    header = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        key = key.strip()
        if key == "Variables":
            count = int(header.get("No. Variables", "-1"))
            if count <= 0:
                raise RawFileError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                if index >= len(lines):
                    raise RawFileError(f"{path}: variable list cut short")
                fields = lines[index].split()
                index += 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawFileError(f"{path}: unreadable variable line {lines[index - 1]!r}")
                names.append(fields[1].lower())
            continue
        if key in ("Binary", "Values"):
            return header, names, key, index
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header field {key!r}")
        header[key] = value.strip()
    raise RawFileError(f"{path}: no data section")


def names(path):
    """Vector names of the first plot, lower case, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: missing")
    blob = path.read_bytes()
    markers = [m for m in (blob.find(b"\nBinary:\n"), blob.find(b"\nValues:\n")) if m >= 0]
    if not markers:
        raise RawFileError(f"{path}: no data section")
    head_end = blob.index(b"\n", min(markers) + 1) + 1
    try:
        text = blob[:head_end].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: header is not text") from error
    return _parse_header(text.splitlines(), path)[1]


def read(path, wanted):
    """Return {name: array} for the first plot of a raw file.

    Names are matched without case; the scale (time or frequency) is always
    returned under its own name as well.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: missing")
    blob = path.read_bytes()

    marker_binary = blob.find(b"\nBinary:\n")
    marker_values = blob.find(b"\nValues:\n")
    markers = [m for m in (marker_binary, marker_values) if m >= 0]
    if not markers:
        raise RawFileError(f"{path}: no data section")
    split = min(markers)
    head_end = blob.index(b"\n", split + 1) + 1
    try:
        text = blob[:head_end].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: header is not text") from error

    header, names, kind, _ = _parse_header(text.splitlines(), path)
    try:
        points = int(header["No. Points"])
        count = int(header["No. Variables"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks point or variable count") from error
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} announced")
    flags = header.get("Flags", "real").lower()
    complex_data = "complex" in flags
    width = 2 if complex_data else 1

    if kind == "Binary":
        data = blob[head_end:]
        needed = points * count * width * 8
        if len(data) < needed:
            raise RawFileError(f"{path}: truncated, {len(data)} of {needed} data bytes")
        table = np.frombuffer(data[:needed], dtype="<f8").reshape(points, count * width)
    else:
        table = _read_ascii(blob[head_end:].decode("ascii", "replace"), points, count,
                            complex_data, path)

    if complex_data:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")

    result = {names[0]: np.real(table[:, 0]).copy()}
    for name in wanted:
        key = name.lower()
        if key not in names:
            raise RawFileError(f"{path}: no vector {name!r} (has {', '.join(names)})")
        result[key] = table[:, names.index(key)].copy()
    return result


def _read_ascii(text, points, count, complex_data, path):
    tokens = text.split()
    width = 2 if complex_data else 1
    table = np.empty((points, count * width))
    position = 0
    for point in range(points):
        if position >= len(tokens) or int(tokens[position]) != point:
            raise RawFileError(f"{path}: truncated or garbled at point {point}")
        position += 1
        for variable in range(count):
            if position >= len(tokens):
                raise RawFileError(f"{path}: truncated at point {point}")
            field = tokens[position]
            position += 1
            try:
                if complex_data:
                    real, imaginary = field.split(",")
                    table[point, 2 * variable] = float(real)
                    table[point, 2 * variable + 1] = float(imaginary)
                else:
                    table[point, variable] = float(field)
            except ValueError as error:
                raise RawFileError(f"{path}: garbled value {field!r}") from error
    return table
