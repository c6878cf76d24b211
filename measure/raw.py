# ngspice raw file reader

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """The raw file is missing, truncated, garbled or holds the wrong kind of data."""


class MissingVectorError(KeyError):
    """A requested vector is not in the raw file."""

    def __str__(self):
        return str(self.args[0])


def read_raw(path, names=None, plot="transient"):
    """Read real transient vectors from an ngspice raw file (binary or ascii).

    Returns a dict of 1-D float arrays holding `time` and each requested name.
    With names=None every vector is returned under its name in the file.
    A name matches case-insensitively, and a bare node name `out` also
    matches `v(out)`. The first plot whose Plotname contains `plot` is used.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: raw file not found")
    data = path.read_bytes()

    plots = _parse_plots(data, path)
    chosen = [p for p in plots if plot.lower() in p["plotname"].lower()]
    if not chosen:
        found = ", ".join(repr(p["plotname"]) for p in plots)
        raise RawFileError(f"{path}: no plot matching {plot!r} (found {found})")
    header = chosen[0]
    if header["complex"]:
        raise RawFileError(f"{path}: plot {header['plotname']!r} holds complex data, real expected")

    vectors = dict(zip(header["names"], header["values"]))
    if header["names"][0] != "time":
        raise RawFileError(f"{path}: first vector is {header['names'][0]!r}, not time")
    time = vectors["time"]
    _check_time(time, path)

    if names is None:
        result = dict(vectors)
    else:
        result = {"time": time}
        for name in names:
            result[name] = _lookup(vectors, name, path)
    for name, values in result.items():
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: vector {name!r} holds NaN or infinite values")
    return result


def read_ac(path, names):
    """Read complex AC vectors from an ngspice raw file.

    Returns a dict holding the real, strictly increasing `frequency` and each
    requested name as a complex array. Names match as in read_raw.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: raw file not found")
    plots = [p for p in _parse_plots(path.read_bytes(), path) if "ac" in p["plotname"].lower().split()]
    if not plots:
        raise RawFileError(f"{path}: no AC plot")
    header = plots[0]
    if not header["complex"] or header["names"][0] != "frequency":
        raise RawFileError(f"{path}: plot {header['plotname']!r} is not a complex sweep over frequency")
    vectors = dict(zip(header["names"], header["values"]))
    # ngspice leaves the imaginary half of the frequency vector unset
    frequency = vectors["frequency"].real
    _check_time(frequency, path)
    result = {"frequency": frequency}
    for name in names:
        result[name] = _lookup(vectors, name, path)
        if not np.all(np.isfinite(result[name])):
            raise RawFileError(f"{path}: vector {name!r} holds NaN or infinite values")
    return result


def _lookup(vectors, name, path):
    """Return the vector called `name`, or `v(name)` for a bare node name."""
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in vectors:
            return vectors[candidate]
    available = ", ".join(sorted(vectors))
    raise MissingVectorError(f"{path}: vector {name!r} not found (available: {available})")


def _check_time(time, path):
    """Require a finite, strictly increasing time vector of two points or more."""
    if time.size < 2:
        raise RawFileError(f"{path}: {time.size} time points, at least 2 needed")
    if not np.all(np.isfinite(time)):
        raise RawFileError(f"{path}: time holds NaN or infinite values")
    steps = np.diff(time)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise RawFileError(
            f"{path}: time is not strictly increasing at point {first + 1} "
            f"({time[first]:.6e} s then {time[first + 1]:.6e} s)"
        )


def _parse_plots(data, path):
    """Split the file into plots, each a header dict with its vectors."""
    plots = []
    position = 0
    while position < len(data):
        # Skip blank lines between plots
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1
        if position >= len(data):
            break
        header, position = _parse_header(data, position, path)
        if header["format"] == "binary":
            position = _read_binary(data, position, header, path)
        else:
            position = _read_ascii(data, position, header, path)
        plots.append(header)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def _parse_header(data, position, path):
    """Read header lines up to `Binary:` or `Values:`."""
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before Binary: or Values:")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()

        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _header_int(fields, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawFileError(f"{path}: garbled variable line {words!r}")
                names.append(words[1].lower())
            continue
        if not line.strip():
            continue
        if key not in ("title", "date", "command", "plotname", "flags",
                       "no. variables", "no. points", "option", "offset"):
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        fields[key] = value.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in fields:
            raise RawFileError(f"{path}: header has no {required!r} line")
    variables = _header_int(fields, "no. variables", path)
    points = _header_int(fields, "no. points", path)
    if len(names) != variables or variables < 1:
        raise RawFileError(f"{path}: {len(names)} variables listed, header says {variables}")
    flags = fields["flags"].lower().split()
    if "complex" not in flags and "real" not in flags:
        raise RawFileError(f"{path}: unknown flags {fields['flags']!r}")

    header = {
        "plotname": fields["plotname"],
        "complex": "complex" in flags,
        "names": names,
        "points": points,
        "format": "binary" if key == "binary" else "ascii",
    }
    return header, position


def _header_int(fields, key, path):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header field {key!r} missing or not an integer") from None


def _read_binary(data, position, header, path):
    """Read point-major little-endian doubles, two per value when complex."""
    width = 2 if header["complex"] else 1
    count = header["points"] * len(header["names"]) * width
    end = position + 8 * count
    if end > len(data):
        raise RawFileError(
            f"{path}: truncated, {header['points']} points need {8 * count} bytes, "
            f"{len(data) - position} present"
        )
    table = np.frombuffer(data[position:end], dtype="<f8").reshape(header["points"], -1)
    if header["complex"]:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    header["values"] = [table[:, column].copy() for column in range(table.shape[1])]
    _expect_next_plot(data, end, path)
    return end


def _read_ascii(data, position, header, path):
    """Read `index value value ...` groups, with `re,im` pairs when complex."""
    variables = len(header["names"])
    needed = header["points"] * (variables + 1)
    tokens = []
    while len(tokens) < needed:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(
                f"{path}: truncated, {header['points']} points need {needed} numbers, "
                f"{len(tokens) + len(data[position:].split())} present"
            )
        tokens.extend(data[position:end].split())
        position = end + 1
    if len(tokens) != needed:
        raise RawFileError(f"{path}: garbled values, a point has extra numbers")

    table = np.array(tokens, dtype=object).reshape(header["points"], variables + 1)
    try:
        indices = table[:, 0].astype(int)
        if header["complex"]:
            values = [np.array([complex(*map(float, item.split(b","))) for item in table[:, column]])
                      for column in range(1, variables + 1)]
        else:
            values = [table[:, column].astype(float) for column in range(1, variables + 1)]
    except (ValueError, TypeError):
        raise RawFileError(f"{path}: garbled number in the values") from None
    if not np.array_equal(indices, np.arange(header["points"])):
        raise RawFileError(f"{path}: point indices are out of sequence")
    header["values"] = values
    return position


def _expect_next_plot(data, position, path):
    """Anything after a plot's data must be the next plot's header."""
    rest = data[position:position + 64].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(
            f"{path}: garbled, data follows the last of the points the header counts "
            f"(a run stopped before ngspice closed the file?)"
        )
