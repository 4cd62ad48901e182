"""Reader for ngspice raw files, binary or ASCII, with one or more plots."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """The file is not a complete ngspice raw file."""


@dataclass
class Plot:
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)

    def _key(self, name):
        for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
            if key in self.vectors:
                return key
        return None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise RawError(f"plot '{self.name}' has no vector {name} (it has {', '.join(self.vectors)})")
        return self.vectors[key]

    def __contains__(self, name):
        return self._key(name) is not None


_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option")


def read(path):
    """Every plot in the file, in order."""
    data = Path(path).read_bytes()
    if not data.strip():
        raise RawError(f"{path}: empty file")
    plots, offset = [], 0
    while offset < len(data):
        if not data[offset:].strip():
            break
        plot, offset = _read_plot(data, offset, path)
        plots.append(plot)
    return plots


def read_one(path, plotname=None):
    """The first plot, or the first whose name contains plotname."""
    plots = read(path)
    for plot in plots:
        if plotname is None or plotname.lower() in plot.name.lower():
            return plot
    raise RawError(f"{path}: no plot named like '{plotname}' (found {[plot.name for plot in plots]})")


def _line(data, offset, path):
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawError(f"{path}: truncated header")
    try:
        return data[offset:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawError(f"{path}: garbled header near byte {offset}") from None


def _read_plot(data, offset, path):
    header = {}
    while True:
        line, offset = _line(data, offset, path)
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if key not in _HEADER_KEYS:
            raise RawError(f"{path}: unexpected header line '{line[:60]}'")
        header[key] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the counts of variables and points") from None
    if count < 1 or points < 0:
        raise RawError(f"{path}: impossible counts {count} variables, {points} points")
    names = []
    for index in range(count):
        line, offset = _line(data, offset, path)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}: garbled variable line '{line[:60]}'")
        names.append(words[1].lower())
    flags = header.get("flags", "real").lower()
    is_complex = "complex" in flags
    line, offset = _line(data, offset, path)
    kind = line.strip().lower()
    if kind == "binary:":
        values, offset = _binary(data, offset, count, points, is_complex, path)
    elif kind == "values:":
        values, offset = _ascii(data, offset, count, points, is_complex, path)
    else:
        raise RawError(f"{path}: expected 'Binary:' or 'Values:', found '{line[:40]}'")
    plot = Plot(header.get("plotname", ""), is_complex, dict(zip(names, values.T)))
    return plot, offset


def _binary(data, offset, count, points, is_complex, path):
    width = 16 if is_complex else 8
    size = count * points * width
    if offset + size > len(data):
        raise RawError(f"{path}: truncated data ({len(data) - offset} of {size} bytes)")
    raw = np.frombuffer(data, dtype="<f8", count=count * points * (2 if is_complex else 1), offset=offset)
    if is_complex:
        raw = raw[0::2] + 1j * raw[1::2]
    values = raw.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds values that are not finite")
    return values, offset + size


def _ascii(data, offset, count, points, is_complex, path):
    dtype = complex if is_complex else float
    values = np.empty((points, count), dtype=dtype)
    for point in range(points):
        for index in range(count):
            while True:
                try:
                    line, offset = _line(data, offset, path)
                except RawError:
                    raise RawError(f"{path}: truncated data at point {point} of {points}") from None
                if line.strip():
                    break
            words = line.split()
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"{path}: garbled data line '{line[:60]}' at point {point}")
                word = words[1]
            else:
                if len(words) != 1:
                    raise RawError(f"{path}: garbled data line '{line[:60]}' at point {point}")
                word = words[0]
            values[point, index] = _number(word, is_complex, path)
    return values, offset


def _number(word, is_complex, path):
    try:
        if is_complex:
            real, imag = word.split(",")
            value = complex(float(real), float(imag))
        else:
            value = float(word)
    except ValueError:
        raise RawError(f"{path}: '{word[:40]}' is not a number") from None
    if not np.isfinite(value):
        raise RawError(f"{path}: '{word[:40]}' is not finite")
    return value


def node(name):
    """The raw file's name of a node voltage, for v(x) or x."""
    match = re.fullmatch(r"v\((.*)\)", name.lower())
    return match[1] if match else name.lower()
