"""Figures computed from ngspice wrdata waveforms, in SI units."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform file or a figure that cannot be measured."""


# Waveform files

def load_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, ValueError) as err:
        raise MeasureError(f"{path}: cannot read: {err}") from err

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0][1]
    rows = lines[1:]
    if names[0] != "time":
        raise MeasureError(f"{path}: header must start with 'time', found {names[0]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: duplicate vector names in header")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")

    data = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError as err:
            raise MeasureError(f"{path}:{number}: {err}") from err
        if not np.all(np.isfinite(data[row])):
            raise MeasureError(f"{path}:{number}: non-finite value")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path}:{number}: time does not increase")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def load_raw(path):
    """Read a real-valued binary ngspice raw file (one plot) into name -> array."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read: {err}") from err
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("\t"):
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise MeasureError(f"{path}: garbled variable line {number + 1}: {line!r}")
            names.append(words[1])
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, need real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as err:
        raise MeasureError(f"{path}: no variable or point count") from err
    if count != len(names) or not names or names[0] != "time":
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} data bytes, need {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if points < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


# Record helpers

def _record(t, *signals):
    t = np.asarray(t, dtype=float)
    signals = [np.asarray(y, dtype=float) for y in signals]
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time must be a 1-D array of at least 2 points")
    for y in signals:
        if y.shape != t.shape:
            raise MeasureError(f"signal of shape {y.shape} against time of shape {t.shape}")
    if not all(np.all(np.isfinite(y)) for y in (t, *signals)):
        raise MeasureError("non-finite value in the data")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return (t, *signals)


def _clip(t, y, t0, t1):
    """Samples of y in [t0, t1], with both ends interpolated."""
    if not (np.isfinite(t0) and np.isfinite(t1)):
        raise MeasureError(f"window [{t0}, {t1}] is not finite")
    if t1 <= t0:
        raise MeasureError(f"empty window [{t0:.4g}, {t1:.4g}]")

    # Bench windows often end on tstop, which ngspice can miss by a rounding
    # error, so ends within a billionth of the record are pulled onto it.
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"window [{t0:.4g}, {t1:.4g}] outside the data [{t[0]:.4g}, {t[-1]:.4g}]")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])

    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    return tw, np.interp(tw, t, y)


def _crossings(t, y, level, rising):
    """Interpolated times where y passes through level, in one direction."""
    before, after = y[:-1], y[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - before[index]) / (after[index] - before[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _first(times, what):
    if times.size == 0:
        raise MeasureError(f"no {what}")
    return float(times[0])


def _last(times, what):
    if times.size == 0:
        raise MeasureError(f"no {what}")
    return float(times[-1])


# Antenna current

def ipeak(t, i, t0, t1):
    """Largest value of i in [t0, t1]."""
    t, i = _record(t, i)
    return float(np.max(_clip(t, i, t0, t1)[1]))


def rise(t, i, t_edge, t1):
    """10-90% rise time of the first antenna-current peak after t_edge."""
    t, i = _record(t, i)
    tail, current = _clip(t, i, t_edge, t[-1])
    base = current[0]
    height = np.max(_clip(t, i, t_edge, t1)[1]) - base
    if height <= 0:
        raise MeasureError(f"no rise above the base in [{t_edge:.4g}, {t1:.4g}]")

    middle = current[1:-1]
    local_max = (middle >= current[:-2]) & (middle > current[2:]) & (middle - base >= 0.5 * height)
    if not np.any(local_max):
        raise MeasureError("no peak of at least half the largest height")
    peak = middle[np.argmax(local_max)]

    low = base + 0.1 * (peak - base)
    high = base + 0.9 * (peak - base)
    t90 = _first(_crossings(tail, current, high, True), "90% crossing")
    head, rising = _clip(tail, current, t_edge, t90)
    t10 = _last(_crossings(head, rising, low, True), "10% crossing before the 90% point")
    return t90 - t10


def pulses_ok(t, i, edges, period, threshold=20e-3, rearm=0.2, window=50e-12):
    """Number of trigger periods holding exactly one pulse on time."""
    t, i = _record(t, i)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a non-empty list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must increase")
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    slack = 1e-9 * (t[-1] - t[0])
    if edges[0] < t[0] - slack or edges[-1] + period > t[-1] + slack:
        raise MeasureError("trigger periods reach outside the data")

    # Pulse starts and peaks
    starts = []
    armed = True
    peak = 0.0
    samples = i.tolist()
    for k in range(1, len(samples)):
        if armed:
            if samples[k - 1] < threshold <= samples[k]:
                fraction = (threshold - samples[k - 1]) / (samples[k] - samples[k - 1])
                starts.append(t[k - 1] + fraction * (t[k] - t[k - 1]))
                peak = samples[k]
                armed = False
        else:
            peak = max(peak, samples[k])
            armed = samples[k] < rearm * peak

    # Pulses per period
    starts = np.array(starts)
    owner = np.searchsorted(edges, starts, side="right") - 1
    valid = owner >= 0
    valid[valid] = starts[valid] < edges[owner[valid]] + period
    if not np.any(valid):
        return 0
    owner = owner[valid]
    delays = starts[valid] - edges[owner]
    median = np.median(delays)

    good = 0
    for index in range(edges.size):
        mine = delays[owner == index]
        if mine.size == 1 and abs(mine[0] - median) <= window:
            good += 1
    return good


def mode_match(peak_hi, rise_hi, peak_lo, rise_lo):
    """Largest relative change in peak or rise between OFF_EN modes, in percent."""
    values = np.array([peak_hi, rise_hi, peak_lo, rise_lo], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite peak or rise")
    if peak_hi <= 0 or rise_hi <= 0:
        raise MeasureError("OFF_EN-high peak and rise must be positive")
    return 100.0 * max(abs(peak_lo - peak_hi) / peak_hi, abs(rise_lo - rise_hi) / rise_hi)


# Far field

def main_lobe(t, v, t_on, span):
    """Time and value of the far-field lobe of largest magnitude, of either sign, in [t_on, t_on + span]."""
    t, v = _record(t, v)
    tw, vw = _clip(t, v, t_on, t_on + span)
    top = int(np.argmax(np.abs(vw)))
    if vw[top] == 0:
        raise MeasureError(f"no far field in [{t_on:.4g}, {t_on + span:.4g}]")
    return float(tw[top]), float(vw[top])


def fwhm(t, v, t_on, span):
    """Full width at half height of the main lobe, taken on its own sign."""
    t, v = _record(t, v)
    t_peak, v_peak = main_lobe(t, v, t_on, span)
    if t_peak <= t[0] or t_peak >= t[-1]:
        raise MeasureError("main lobe at the end of the record")

    # a negative lobe is measured as the positive lobe of -v
    sign = 1.0 if v_peak > 0 else -1.0
    u = sign * v
    half = 0.5 * sign * v_peak
    left = _last(_crossings(*_clip(t, u, t[0], t_peak), half, True), "half-height crossing before the peak")
    right = _first(_crossings(*_clip(t, u, t_peak, t[-1]), half, False), "half-height crossing after the peak")
    return right - left


def window_energy(t, v, ta, tb):
    """Integral of v squared over [ta, tb]."""
    t, v = _record(t, v)
    tw, vw = _clip(t, v, ta, tb)
    return float(np.trapezoid(vw**2, tw))


def ringing_db(t_on, v_on, t_off, v_off, t_edge_on, t_edge_off, span):
    """Far-field energy 10-40 ps after the main lobe, OFF_EN low over OFF_EN high, in dB."""
    energies = []
    for t, v, t_edge in ((t_on, v_on, t_edge_on), (t_off, v_off, t_edge_off)):
        t_peak = main_lobe(t, v, t_edge, span)[0]
        energy = window_energy(t, v, t_peak + 10e-12, t_peak + 40e-12)
        if energy <= 0:
            raise MeasureError("no far-field energy after the main lobe")
        energies.append(energy)
    return float(10 * np.log10(energies[1] / energies[0]))


# Switch current

def td(t, i, t0, t1):
    """Time between the 50% points of the switch current's ON and OFF edges."""
    t, i = _record(t, i)
    tw, iw = _clip(t, i, t0, t1)
    low, off = iw[0], iw[-1]
    top = int(np.argmax(iw))
    high = iw[top]
    if high <= low:
        raise MeasureError(f"no ON edge in [{t0:.4g}, {t1:.4g}]")
    if high - off < 0.1 * (high - low):
        raise MeasureError(f"OFF edge drops less than 10% of the ON step in [{t0:.4g}, {t1:.4g}]")

    tail, current = _clip(t, i, t0, t[-1])
    t_on = _first(_crossings(tail, current, 0.5 * (low + high), True), "ON-edge 50% crossing")
    after, falling = _clip(t, i, tw[top], t[-1])
    t_off = _first(_crossings(after, falling, 0.5 * (high + off), False), "OFF-edge 50% crossing")
    return t_off - t_on


# Supplies and stress

def vce_max(vces):
    """Name and value of the largest Vce over all devices."""
    if not vces:
        raise MeasureError("no Vce records")
    peaks = {}
    for name, vce in vces.items():
        vce = np.asarray(vce, dtype=float)
        if vce.size == 0 or not np.all(np.isfinite(vce)):
            raise MeasureError(f"Vce record {name!r} is empty or not finite")
        peaks[name] = float(np.max(vce))
    return worst(peaks, "max")


def _net(nodes, net, owner):
    if net == "0":
        return None
    if net not in nodes:
        raise MeasureError(f"{owner}: no record of net {net}")
    wave = np.asarray(nodes[net], dtype=float)
    if wave.size == 0 or not np.all(np.isfinite(wave)):
        raise MeasureError(f"{owner}: record of net {net} is empty or not finite")
    return wave


def hbt_vce(nodes, hbts):
    """Vce record of every HBT: nodes maps a net to its voltage ("0" is ground), hbts is
    [(name, [collector, base, emitter])]."""
    if not hbts:
        raise MeasureError("no HBTs")
    vces = {}
    for name, (collector, _, emitter) in hbts:
        high, low = _net(nodes, collector, name), _net(nodes, emitter, name)
        if high is None and low is None:
            raise MeasureError(f"{name}: collector and emitter both on ground")
        vces[name] = (high if high is not None else 0.0) - (low if low is not None else 0.0)
    return vces


def terminal_voltage_max(nodes, devices):
    """Device and value of the largest |v(a) - v(b)| over every terminal pair of every device.

    nodes maps a net to its voltage record ("0" is ground); devices is [(name, [nets])].
    """
    if not devices:
        raise MeasureError("no devices")
    largest = {}
    for name, nets in devices:
        waves = [wave for wave in (_net(nodes, net, name) for net in nets) if wave is not None]
        if "0" in nets:
            waves.append(np.zeros_like(waves[0]) if waves else np.zeros(1))
        stack = np.vstack(waves)
        largest[name] = float(np.max(stack.max(axis=0) - stack.min(axis=0)))
    return worst(largest, "max")


def mean_power(t, p, t0, t1):
    """Time average of p over [t0, t1]."""
    t, p = _record(t, p)
    tw, pw = _clip(t, p, t0, t1)
    return float(np.trapezoid(pw, tw) / (tw[-1] - tw[0]))


def worst(values, sense):
    """Label and value of the worst entry: the largest for 'max', the smallest for 'min'."""
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', got {sense!r}")
    if not values:
        raise MeasureError("no values")
    for label, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{label}: non-finite value {value}")
    pick = max if sense == "max" else min
    label = pick(values, key=values.get)
    return label, float(values[label])


# Trigger and switch edges

def rising_edges(t, v, rising=True):
    """Times where v rises (or falls) through the middle of its range (trigger edges)."""
    t, v = _record(t, v)
    low, high = float(np.min(v)), float(np.max(v))
    if high - low <= 0:
        raise MeasureError("flat trigger record")
    edges = _crossings(t, v, 0.5 * (low + high), rising)
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} trigger edge")
    return edges


def falling_edges(t, v):
    return rising_edges(t, v, rising=False)


def on_edge(t, i, t0, t1):
    """50% time of the first rise of the switch current after t0, its top taken in [t0, t1]."""
    t, i = _record(t, i)
    tw, iw = _clip(t, i, t0, t1)
    low, high = iw[0], float(np.max(iw))
    if high <= low:
        raise MeasureError(f"no ON edge in [{t0:.4g}, {t1:.4g}]")
    return _first(_crossings(tw, iw, 0.5 * (low + high), True), "ON-edge 50% crossing")


def release(t, i, t0, t1):
    """90% to 10% fall time of the switch current's release, from its level at t0."""
    t, i = _record(t, i)
    tw, iw = _clip(t, i, t0, t1)
    level = iw[0]
    if level <= 0:
        raise MeasureError(f"no current to release at {t0:.4g}")
    t90 = _first(_crossings(tw, iw, 0.9 * level, False), "release 90% crossing")
    after, falling = _clip(tw, iw, t90, t1)
    t10 = _first(_crossings(after, falling, 0.1 * level, False), "release 10% crossing")
    return t10 - t90
