"""Waveform reading and edge finding."""

import numpy as np


def read_raw(path):
    """Return {name: array} of the first real plot of an ngspice binary raw file.

    Raises ValueError on a missing header line, a complex or padded plot, a
    data block whose length does not match the header, or a time vector that
    does not increase.
    """
    with open(path, "rb") as handle:
        content = handle.read()

    # Split header and data
    marker = b"Binary:\n"
    start = content.find(marker)
    if start < 0:
        raise ValueError(f"{path}: no binary data block")
    header = content[:start].decode("ascii", errors="replace").splitlines()

    # Read the counts and flags
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        if value and not line.startswith("\t"):
            fields.setdefault(key.strip(), value.strip())
    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise ValueError(f"{path}: header has no '{key}' line")
    if fields["Flags"] != "real":
        raise ValueError(f"{path}: plot is '{fields['Flags']}', not real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable counts in the header") from error

    # Read the variable names
    names = [line.split("\t")[2] for line in header if line.startswith("\t") and len(line.split("\t")) > 3]
    if len(names) != count or count < 2:
        raise ValueError(f"{path}: header lists {len(names)} variables, expected {count}")

    # Read the data of the first plot
    size = count * points * 8
    block = content[start + len(marker):start + len(marker) + size]
    if len(block) != size or points < 2:
        raise ValueError(f"{path}: data block holds {len(block)} bytes, expected {size}")
    data = np.frombuffer(block, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data block holds non-finite values")
    waves = {name: data[:, index].copy() for index, name in enumerate(names)}
    if "time" in waves:
        check_time(waves["time"], path)
    return waves


def check_time(time, source="time axis"):
    """Raise ValueError unless time rises strictly from point to point.

    ngspice writes every transient point later than the one before, so a
    step that does not rise marks a garbled file, on which crossings and
    interpolation give meaningless figures.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError(f"{source}: time must be a row of at least 2 points")
    stalls = np.flatnonzero(np.diff(time) <= 0)
    if stalls.size:
        index = int(stalls[0])
        raise ValueError(f"{source}: time does not increase from point {index} "
                         f"({time[index]:.6g} s) to point {index + 1} ({time[index + 1]:.6g} s)")


def crossings(time, values, level):
    """Return the rising and falling times at which values cross level.

    Raises ValueError when time does not increase.
    """
    check_time(time)
    above = values > level
    rising, falling = [], []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        instant = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rising if above[index + 1] else falling).append(instant)
    return np.array(rising), np.array(falling)


def nearest(instants, edge):
    """Return the instant nearest to edge, the earlier one of two at equal distance."""
    return float(instants[np.argmin(np.abs(np.asarray(instants) - edge))])


def first_fall(time, values, level, after, what, hint=""):
    """Return the first instant later than after at which values fall through level.

    Raises ValueError naming what when they do not fall through it within
    time, followed by hint, the advice to the user of the calling command.
    """
    _, falls = crossings(time, values, level)
    later = falls[falls > after]
    if not later.size:
        raise ValueError(f"{what} does not fall through {level:.3g} V within the window{hint}")
    return float(later[0])


def trk_instants(time, trk, edge, start, stop, upper, hint=""):
    """Return the trk fall nearest to edge and the last instant before it at upper times trk's level.

    start and stop bound the window that time covers. hint follows the
    message when trk starts to fall before the window.
    """
    high = float(trk.max())
    falls = crossings(time, trk, high / 2)[1] if high > 0 else np.array([])
    if not falls.size:
        raise ValueError(f"trk does not fall between {start * 1e9:g} and {stop * 1e9:g} ns")
    trk_fall = nearest(falls, edge)
    _, starts = crossings(time, trk, upper * high)
    starts = starts[starts <= trk_fall]
    if not starts.size:
        raise ValueError(f"trk starts to fall before the window{hint}")
    return trk_fall, float(starts[-1])


def read_pairs(path, keys):
    """Return the key and value pairs of a record file that a deck echoes, as a dict.

    keys gives the type, int or float, of every key the file must hold.
    Raises ValueError on a missing, unknown or repeated key, an unreadable
    value, a value that is not positive and finite, or a whole number that
    is not whole.
    """
    with open(path) as handle:
        words = handle.read().split()
    if not words or len(words) % 2:
        raise ValueError(f"{path}: expected key and value pairs, got {len(words)} words")
    record = {}
    for key, value in zip(words[0::2], words[1::2]):
        if key not in keys:
            raise ValueError(f"{path}: unknown key '{key}'")
        if key in record:
            raise ValueError(f"{path}: key '{key}' given twice")
        try:
            number = float(value)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable value '{value}' of '{key}'") from error
        if not np.isfinite(number) or number <= 0:
            raise ValueError(f"{path}: '{key}' must be a positive finite number, got {value}")
        if keys[key] is int:
            if number != int(number):
                raise ValueError(f"{path}: '{key}' must be a whole number, got {value}")
            number = int(number)
        record[key] = number
    missing = [key for key in keys if key not in record]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return record
