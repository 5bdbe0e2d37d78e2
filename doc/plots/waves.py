# Waveform readers and measures for the datasheet plots

import math
import os


class DataError(Exception):
    pass


def read_wrdata(path, names):
    """Read a wrdata file written without wr_singlescale, a time and a value column per vector."""
    if not os.path.isfile(path):
        raise DataError(f"{path} is missing")
    columns = 2 * len(names)
    time = []
    values = {name: [] for name in names}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise DataError(f"{path}:{number}: {len(fields)} columns, expected {columns} for {' '.join(names)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise DataError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in row):
                raise DataError(f"{path}:{number}: value is not finite")
            if any(row[2 * k] != row[0] for k in range(len(names))):
                raise DataError(f"{path}:{number}: the vectors' time columns differ")
            if time and row[0] < time[-1]:
                raise DataError(f"{path}:{number}: time goes back")
            time.append(row[0])
            for k, name in enumerate(names):
                values[name].append(row[2 * k + 1])
    if len(time) < 2:
        raise DataError(f"{path} holds fewer than two time points")
    return time, values


def wrdata_vectors(deck, data):
    """Vectors that a deck's one wrdata line writes into the file named data."""
    if not os.path.isfile(deck):
        raise DataError(f"{deck} is missing")
    found = []
    with open(deck) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == "wrdata" and fields[1] == data:
                found.append([field.lower() for field in fields[2:]])
    if len(found) != 1:
        raise DataError(f"{deck} has {len(found)} wrdata lines for {data}, expected one")
    if not found[0]:
        raise DataError(f"{deck} writes no vector into {data}")
    return found[0]


def deck_parameter(deck, name):
    """Value that a deck's '.param name=number' lines give, which must agree."""
    if not os.path.isfile(deck):
        raise DataError(f"{deck} is missing")
    found = []
    with open(deck) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".param":
                key, equals, text = fields[1].partition("=")
                if equals and key.lower() == name:
                    try:
                        found.append(float(text))
                    except ValueError:
                        raise DataError(f"{deck}: {name} is not a number: '{text}'") from None
    if not found:
        raise DataError(f"{deck} does not set {name}")
    if len(set(found)) != 1:
        raise DataError(f"{deck} sets {name} to differing values {found}")
    return found[0]


def read_figures(path, name, count=None):
    """Collect every value printed as 'name = number' in a log."""
    if not os.path.isfile(path):
        raise DataError(f"{path} is missing")
    found = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            key, equals, text = line.partition("=")
            if not equals or key.strip() != name:
                continue
            try:
                value = float(text)
            except ValueError:
                raise DataError(f"{path}:{number}: {name} is not a number: '{text.strip()}'") from None
            if not math.isfinite(value):
                raise DataError(f"{path}:{number}: {name} is not finite")
            found.append(value)
    if not found:
        raise DataError(f"{path} prints no {name}")
    if count is not None and len(found) != count:
        raise DataError(f"{path} prints {name} {len(found)} times, expected {count}")
    return found


def crossing(time, values, level, edge, start=None):
    """Time of the first rising or falling pass through level after start, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    for k in range(1, len(time)):
        if start is not None and time[k] < start:
            continue
        before, after = values[k - 1], values[k]
        passed = before < level <= after if edge == "rise" else before > level >= after
        if passed:
            moment = time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (after - before)
            if start is None or moment >= start:
                return moment
    where = "" if start is None else f" after {start:.4g} s"
    raise DataError(f"no {edge} through {level:.4g}{where}")


def value_at(time, values, moment):
    """Value at a moment inside the record, interpolated."""
    if not time[0] <= moment <= time[-1]:
        raise DataError(f"{moment:.4g} s is outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    for k in range(1, len(time)):
        if time[k] >= moment:
            if time[k] == time[k - 1]:
                return values[k]
            share = (moment - time[k - 1]) / (time[k] - time[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def extreme(time, values, start, stop, pick):
    """Smallest or largest value from start to stop."""
    window = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not window:
        raise DataError(f"no point from {start:.4g} to {stop:.4g} s")
    return pick(window)


def read_timing(time, waves, vdd):
    """Delays and bitline splits of the first read, intact fuse on DOUT0 and 5 kohm fuse on DOUT1."""
    half = vdd / 2
    start = crossing(time, waves["re"], half, "rise")
    sae = crossing(time, waves["sae"], half, "rise", start)
    intact = crossing(time, waves["dout0"], half, "rise", start)
    blown = crossing(time, waves["dout1"], half, "fall", start)
    reference = value_at(time, waves["vref"], sae)
    return {
        "sae_ns": 1e9 * (sae - start),
        "intact_ns": 1e9 * (intact - start),
        "blown_ns": 1e9 * (blown - start),
        "access_ns": 1e9 * (max(intact, blown) - start),
        "intact_mv": 1e3 * (value_at(time, waves["bl2"], sae) - reference),
        "blown_mv": 1e3 * (value_at(time, waves["bl6"], sae) - reference),
    }


def fuse_figures(time, currents, selected, unselected, window, level):
    """Weakest selected current in window, worst unselected current, and the time above level."""
    start, stop = window
    weakest = min(extreme(time, currents[name], start, stop, min) for name in selected)
    stray = max(extreme(time, [abs(value) for value in currents[name]], time[0], time[-1], max) for name in unselected)
    first = currents[selected[0]]
    onset = crossing(time, first, level, "rise")
    blow = crossing(time, first, level, "fall", onset)
    return {"selected_ma": 1e3 * weakest, "unselected_ua": 1e6 * stray, "above_us": 1e6 * (blow - onset)}


def spread(values):
    """Mean, sample sigma, smallest and largest of a set of offsets."""
    if len(values) < 2:
        raise DataError("fewer than two values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"count": len(values), "mean": mean, "sigma": sigma, "low": min(values), "high": max(values)}
