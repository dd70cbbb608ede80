"""Reader for ngspice raw files, binary or ASCII, real or complex."""

import numpy as np


class RawFileError(ValueError):
    pass


def _header(handle, path):
    fields = {}
    variables = []
    while True:
        line = handle.readline()
        if not line:
            raise RawFileError(f"{path}: file ends inside the header")
        text = line.decode("latin-1").rstrip("\r\n")
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, variables, key
        if key == "variables":
            count = int(fields.get("no. variables", "0"))
            if count <= 0:
                raise RawFileError(f"{path}: no variables declared")
            for _ in range(count):
                row = handle.readline().decode("latin-1").split()
                if len(row) < 3:
                    raise RawFileError(f"{path}: garbled variable line {row!r}")
                variables.append(row[1])
            continue
        if not _:
            raise RawFileError(f"{path}: unparsed header line {text!r}")
        fields[key] = value.strip()


def read_raw(path):
    """Return a dict of vectors from the first plot of an ngspice raw file."""
    with open(path, "rb") as handle:
        fields, variables, mode = _header(handle, path)
        flags = fields.get("flags", "real").lower()
        try:
            points = int(fields["no. points"])
        except (KeyError, ValueError):
            raise RawFileError(f"{path}: no point count in the header") from None
        complex_data = "complex" in flags
        width = len(variables)
        if mode == "binary":
            dtype = np.complex128 if complex_data else np.float64
            size = points * width * np.dtype(dtype).itemsize
            block = handle.read(size)
            if len(block) != size:
                raise RawFileError(f"{path}: {len(block)} bytes of values, {size} expected")
            data = np.frombuffer(block, dtype=dtype)
            data = data.reshape(points, width)
        else:
            data = _ascii_values(handle, path, points, width, complex_data)
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: non-finite values")
    vectors = {name.lower(): data[:, index] for index, name in enumerate(variables)}
    if not complex_data:
        return vectors
    scale = variables[0].lower()
    vectors[scale] = vectors[scale].real
    return vectors


def _ascii_values(handle, path, points, width, complex_data):
    tokens = handle.read().decode("latin-1").split()
    dtype = np.complex128 if complex_data else np.float64
    data = np.zeros((points, width), dtype=dtype)
    position = 0
    try:
        for point in range(points):
            if int(tokens[position]) != point:
                raise RawFileError(f"{path}: point {point} is out of order")
            position += 1
            for column in range(width):
                token = tokens[position]
                position += 1
                if complex_data:
                    real, imag = token.split(",")
                    data[point, column] = complex(float(real), float(imag))
                else:
                    data[point, column] = float(token)
    except (IndexError, ValueError) as error:
        raise RawFileError(f"{path}: garbled values near point {point}: {error}") from None
    return data


def vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        # ngspice names a plain copy of a node voltage or branch current v(name) or i(name)
        for wrapped in (f"v({key})", f"i({key})"):
            if wrapped in vectors:
                return vectors[wrapped]
        raise RawFileError(f"vector {name} is not in the raw file (has {', '.join(sorted(vectors))})")
    return vectors[key]
