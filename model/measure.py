"""Measurements of the benches: transfer curve, noise by device, waveforms and worst figures."""

import re

import numpy as np


def read_points(text):
    """(nominal and injected charges in fC, shaped and held amplitudes in V) from 'point NOMINAL INJECTED SHAPED HELD',
    one for each charge of the bench's 'charges' line."""
    listed = re.search(r"(?m)^charges((?:[ \t]+\S+)+)[ \t]*$", text)
    if not listed:
        raise ValueError("no 'charges' line in the bench output")
    expected = np.array(listed.group(1).split(), dtype=float)
    rows = re.findall(r"(?m)^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text)
    if not rows:
        raise ValueError("no 'point' lines in the bench output")
    values = np.array(rows, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a point is not a number")
    if len(values) != len(expected) or not np.array_equal(values[:, 0], expected):
        raise ValueError(f"points at {values[:, 0].tolist()} fC against the charges {expected.tolist()} fC")
    return values[:, 0], values[:, 1], values[:, 2], values[:, 3]


def fit_line(charges, amplitudes, low, high, nominal=None):
    """Line through the points whose nominal charge (by default the charge itself) lies in low..high."""
    selector = charges if nominal is None else np.asarray(nominal, float)
    inside = (selector >= low) & (selector <= high)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three points from {low} to {high} fC")
    return np.polyfit(charges[inside], amplitudes[inside], 1), inside


def inl_percent(charges, amplitudes, low=2.0, high=80.0, nominal=None):
    """Largest deviation from the best-fit line over low..high, as a share of the fitted full scale."""
    charges, amplitudes = np.asarray(charges, float), np.asarray(amplitudes, float)
    (slope, offset), inside = fit_line(charges, amplitudes, low, high, nominal)
    residual = amplitudes[inside] - (slope * charges[inside] + offset)
    return float(np.max(np.abs(residual)) / (slope * charges[inside].max() + offset) * 100)


def linear_range(charges, amplitudes, low=2.0, high=80.0, tolerance_percent=1.0, nominal=None):
    """Largest amplitude up to which every point lies within the tolerance of the line fitted over low..high.

    The tolerance is a share of the fitted amplitude at high, as for the nonlinearity."""
    charges, amplitudes = np.asarray(charges, float), np.asarray(amplitudes, float)
    (slope, offset), inside = fit_line(charges, amplitudes, low, high, nominal)
    full_scale = slope * charges[inside].max() + offset
    order = np.argsort(charges)
    reached = 0.0
    for charge, amplitude in zip(charges[order], amplitudes[order]):
        line = slope * charge + offset
        if abs(amplitude - line) > tolerance_percent / 100 * full_scale:
            break
        reached = amplitude
    return float(reached)


def read_ascii_raw(text):
    """{name: value} of a one-point ngspice ascii raw file (such as a plot of integrated noise)."""
    head, separator, values = text.partition("Values:\n")
    if not separator:
        raise ValueError("no 'Values:' section in the raw file")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    if not count or not points or int(points[1]) != 1:
        raise ValueError("not a one-point raw file")
    names = re.findall(r"(?m)^\t(\d+)\t(\S(?:.*\S)?)\t\w+\s*$", head)
    numbers = values.split()
    if len(names) != int(count[1]) or len(numbers) != int(count[1]) + 1 or numbers[0] != "0":
        raise ValueError("the raw file is cut or garbled")
    table = {}
    for (index, name), number in zip(names, numbers[1:]):
        value = float(number)
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a number")
        # ngspice names two flicker sources alike; both count, so the index keeps them apart
        table[(int(index), name)] = value
    return table


def noise_by_device(table, prefix="onoise_total_"):
    """Integrated noise of each device, the root sum of squares of its named sources, largest first.

    A source is v(PREFIX<kind>.<instance path>.<model instance>_<source>); the model's own
    device-level entry (no source suffix) does not hold the device's total and is left out.
    A built-in element without a path has v(PREFIX<name>) for its total and v(PREFIX<name>_<source>)."""
    sources = {}
    for (_, name), value in table.items():
        inner = re.fullmatch(rf"v\({prefix}(.+)\)", name)
        if not inner:
            continue
        parts = inner[1].split(".")
        if len(parts) == 1:
            # a built-in element: NAME for its total, NAME_thermal and NAME_1overf for its sources
            device = re.sub(r"_(thermal|1overf|shot|flicker)$", "", parts[0])
        else:
            device = ".".join(parts[1:-1])
        sources.setdefault(device, []).append((parts[-1], value))
    squares = {}
    for device, entries in sources.items():
        labels = [label for label, _ in entries]
        squares[device] = sum(value ** 2 for label, value in entries
                              if not any(other.startswith(label + "_") or other.startswith(label + " ") for other in labels))
    if not squares:
        raise ValueError(f"no noise source named {prefix}...")
    return sorted(((device, float(np.sqrt(total))) for device, total in squares.items()), key=lambda pair: -pair[1])


def read_columns(text, minimum_rows=3):
    """{name: column} of an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns of the same name, returned as one complex column. The
    scale (time, frequency or sweep) must rise strictly, or the table is taken as cut or garbled."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < minimum_rows + 1:
        raise ValueError(f"fewer than {minimum_rows} rows in the table")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise ValueError("a row of the table is cut or has extra fields")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"a field of the table is not a number ({error})") from None
    if not np.all(np.isfinite(values)):
        raise ValueError("the table holds a value that is not a number")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise ValueError(f"the scale {names[0]} does not rise throughout")
    columns = {names[0]: values[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = values[:, index] + 1j * values[:, index + 1]
            index += 2
        else:
            columns[name] = values[:, index]
            index += 1
    return columns


def window(time, start, stop):
    """Samples from start to stop; the waveform must cover the whole window."""
    time = np.asarray(time, float)
    if len(time) < 2 or time[0] > start or time[-1] < stop:
        raise ValueError(f"the waveform does not cover {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three samples from {start:g} to {stop:g} s")
    return inside


def pulse_amplitude(time, values, event, baseline_time=1e-6, search_time=8e-6):
    """Peak of the pulse after the event (its largest excursion) against the mean baseline just before it.

    The baseline is averaged over baseline_time before the event and the peak sought over
    search_time after it. The peak is refined by a parabola through the highest sample and its
    neighbours, so that the answer does not depend on the time step. A pulse that goes negative
    gives a negative amplitude, never its magnitude."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    before = window(time, event - baseline_time, event)
    after = window(time, event, event + search_time)
    baseline = float(np.mean(values[before]))
    indices = np.flatnonzero(after)
    excursion = values[indices] - baseline
    top = indices[np.argmax(np.abs(excursion))]
    peak = values[top]
    if 0 < top < len(values) - 1:
        # parabola v1 + slope x + curve x^2 through the highest sample and its neighbours
        before_step, after_step = time[top - 1] - time[top], time[top + 1] - time[top]
        rise, fall = values[top - 1] - peak, values[top + 1] - peak
        curve = (rise / before_step - fall / after_step) / (before_step - after_step)
        slope = rise / before_step - curve * before_step
        if curve != 0 and before_step <= -slope / (2 * curve) <= after_step:
            peak = peak - slope ** 2 / (4 * curve)
    return float(peak - baseline), float(time[top] - event)


def charge(time, current, start, stop):
    """Integral of a current from start to stop, trapezoidal on the simulator's own steps."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = window(time, start, stop)
    return float(np.trapezoid(current[inside], time[inside]))


def worst_of(figures):
    """(name, value) of the figure with the largest magnitude; the first such name on a tie."""
    if not figures:
        raise ValueError("no figures to pick the worst from")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a number")
    name = max(figures, key=lambda key: abs(figures[key]))
    return name, float(figures[name])
