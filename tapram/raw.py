"""Reader for ngspice raw files, binary or ASCII, that refuses anything incomplete."""

import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """The file is not a whole, readable ngspice raw file."""


def read(path):
    """{vector name in lower case: numpy array} of the first plot in the file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    marker = re.search(rb"^(Binary|Values):\s*\n", data, re.M)
    if not marker:
        raise RawError(f"{path}: no Binary: or Values: section")
    header = data[:marker.start()].decode("latin-1")
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", header, re.M))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header gives no variable or point count") from None
    flags = fields.get("Flags", "").lower()
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not read here")
    listing = re.split(r"(?m)^Variables:", header, maxsplit=1)[-1].strip().splitlines()
    names = [line.split()[1].lower() for line in listing if len(line.split()) >= 3]
    if len(names) != count or count == 0 or points == 0:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced, {points} points")
    body = data[marker.end():]
    if marker.group(1) == b"Binary":
        need = count * points * 8
        if len(body) < need:
            raise RawError(f"{path}: {len(body)} bytes of data, {need} needed: the file is truncated")
        values = np.frombuffer(body[:need], dtype="<f8").reshape(points, count)
    else:
        numbers = body.split()
        if not body.endswith(b"\n") or len(numbers) != points * (count + 1):
            raise RawError(f"{path}: {len(numbers)} numbers in the values, {points * (count + 1)} needed")
        try:
            table = np.array(numbers, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise RawError(f"{path}: a value is not a number") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise RawError(f"{path}: the point indices are out of order")
        values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: the data holds values that are not finite")
    waves = {name: values[:, index].copy() for index, name in enumerate(names)}
    time = waves.get("time")
    if time is not None and np.any(np.diff(time) < 0):
        raise RawError(f"{path}: time runs backwards")
    return waves


def wave(waves, name):
    """One vector by its plain node name, with or without v( )."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise RawError(f"the raw file has no vector {name}")
