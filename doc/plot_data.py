import math
import re

TRIM = (-20.0, 70.0)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


# DATA FILES
def table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path, encoding="utf-8") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {' '.join(missing)} in {' '.join(header)}")
    if not rows:
        raise ValueError(f"{path}: no data")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} values under {len(header)} names")
        for name in names:
            try:
                value = float(row[header.index(name)])
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)
    return columns


def figures(text):
    """Figures that an ngspice deck printed as "name = number"; the last print of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if math.isfinite(value):
            found[match[1].lower()] = value
    return found


# TWO-POINT TRIM
def trim_line(temps, ratios, points=TRIM):
    """Ratio at the low trim point and the gain in C per unit ratio, from readings at both points."""
    low, high = points
    at = {}
    for temp, ratio in zip(temps, ratios, strict=True):
        for point in points:
            if abs(temp - point) < 1e-6:
                at[point] = ratio
    if len(at) != 2:
        raise ValueError(f"no reading at {' and '.join(f'{point:g} C' for point in points if point not in at)}")
    if at[high] == at[low]:
        raise ValueError("the two trim readings are equal, so no trim line exists")
    return at[low], (high - low) / (at[high] - at[low])


def temperature_error(temps, ratios, trim, points=TRIM):
    """Reading less true temperature in C at each point, through the trim line (ratio_low, gain)."""
    ratio_low, gain = trim
    return [points[0] + (ratio - ratio_low) * gain - temp for temp, ratio in zip(temps, ratios, strict=True)]


def worst(temps, errors):
    """(error, temp) of the largest error in magnitude; the first wins a tie."""
    if not errors:
        raise ValueError("no errors to judge")
    index = max(range(len(errors)), key=lambda position: abs(errors[position]))
    return errors[index], temps[index]


def ratios(vptat, vref):
    if any(value <= 0 for value in vref):
        raise ValueError("vref is not positive")
    return [ptat / ref for ptat, ref in zip(vptat, vref, strict=True)]
