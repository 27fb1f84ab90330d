"""Bench figures of botspark, printed as 'name = number' for the sign-off."""

import os
import sys
from pathlib import Path

import numpy as np

from botspark import measure, stress
from botspark.measure import MeasureError

LOOP_PERIOD = 9.7e-12
SETTLE = 25e-12
PULSE_THRESHOLD = 20e-3
LATENCY_MAX = 400e-12
GUARD = 30e-12
PULSE_SETTINGS = ("a0_on", "b31_on", "b31_off")


def _columns(record, *names):
    """Named columns of a record; a missing one is a measurement error."""
    missing = [name for name in names if name not in record]
    if missing:
        raise MeasureError(f"record has no column {', '.join(missing)}")
    return [record[name] for name in names]


def _emit(name, value, unit_scale=1.0):
    print(f"{name} = {value * unit_scale:.6g}")


class NotMeasured(str):
    """Why a figure of a run could not be measured, printed as a comment."""


def _attempt(compute):
    """A figure, or the reason it could not be measured when the run holds no pulse to measure."""
    try:
        return compute()
    except MeasureError as err:
        return NotMeasured(str(err))


def _emit_or_say(name, value, unit_scale=1.0):
    if isinstance(value, NotMeasured):
        print(f"* {name} not measured: {value}")
    else:
        _emit(name, value, unit_scale)


def response_periods(record):
    """Trigger periods moved by the latency from trigger to switch current, and the period.

    The trigger chain takes about 200 ps, longer than a 5.2 GHz period, so each
    trigger's pulse is looked for in its own period moved by that latency. The
    latency is taken from the first trigger, less a guard, and periods whose
    moved end lies past the record are dropped.
    """
    t, trig, switch = _columns(record, "time", "v(trig)", "i(vms)")
    edges = measure.rising_edges(t, trig)
    if edges.size < 2:
        raise MeasureError("need at least two trigger edges")
    period = float(np.median(np.diff(edges)))
    # With no switch current at all there is no latency to find, and no pulse either.
    t_on = _attempt(lambda: measure.on_edge(t, switch, edges[0], min(edges[0] + LATENCY_MAX, t[-1])))
    latency = 0.0 if isinstance(t_on, NotMeasured) else max(t_on - edges[0] - GUARD, 0.0)
    start = edges + latency
    return start[start + period <= t[-1]], period


def pulse_setting(folder, setting):
    """Figures of one pulse-bench setting, on its last trigger.

    A figure that needs a pulse (rise, FWHM, td, release) is reported as not measured
    when the run holds none, so the rows that can still be judged (pulses, peak, Vce)
    keep their values.
    """
    record = measure.load_wrdata(folder / f"pulse_{setting}.txt")
    far = measure.load_wrdata(folder / f"ff_{setting}.txt")
    t, current, switch = _columns(record, "time", "i(vma)", "i(vms)")
    t_far, field = _columns(far, "time", "v(vff)")
    edges, period = response_periods(record)
    if edges.size == 0:
        raise MeasureError(f"pulse_{setting}.txt holds no whole trigger period")
    edge = edges[-1]

    figures = {
        "pulses_ok": measure.pulses_ok(t, current, edges, period),
        "ipeak": measure.ipeak(t, current, edge, edge + period),
        "rise": _attempt(lambda: measure.rise(t, current, edge, edge + 0.5 * period)),
    }
    figures.update(stress_of(folder / f"stress_{setting}.raw"))
    t_on = _attempt(lambda: measure.on_edge(t, switch, edge, edge + 0.5 * period))
    if isinstance(t_on, NotMeasured):
        figures["fwhm"] = figures["td"] = figures["release"] = figures["switch_edge"] = t_on
        return figures
    figures["switch_edge"] = _attempt(lambda: measure.rise(t, switch, edge, edge + 0.5 * period))
    figures["fwhm"] = _attempt(lambda: measure.fwhm(t_far, field, t_on, LOOP_PERIOD))
    if setting.endswith("_on"):
        figures["td"] = _attempt(lambda: measure.td(t, switch, edge, t_on + SETTLE))
    figures["release"] = _attempt(lambda: measure.release(t, switch, t_on + SETTLE, edge + period))
    return figures


def pulse(folder):
    results = {setting: pulse_setting(folder, setting) for setting in PULSE_SETTINGS}
    for setting, figures in results.items():
        print(f"* setting {setting}")
        _emit("pulses_ok", figures["pulses_ok"])
        _emit("ipeak_ma", figures["ipeak"], 1e3)
        _emit_or_say("rise_ps", figures["rise"], 1e12)
        _emit_or_say("fwhm_ps", figures["fwhm"], 1e12)
        if setting.endswith("_on"):
            _emit_or_say(f"td_{setting}_ps", figures["td"], 1e12)
        _emit_or_say(f"release_{setting}_ps", figures["release"], 1e12)
        _emit_or_say(f"switch_edge_{setting}_ps", figures["switch_edge"], 1e12)
        for name, value in figures["levels"].items():
            _emit(f"{name}_{setting}_v", value)

    devices = _largest_vce(results.values())
    for name, value in sorted(devices.items()):
        _emit(f"vce_{name}_v", value)
    name, value = measure.worst(devices, "max")
    print(f"* largest Vce in {name}")
    _emit("vce_max_v", value)

    setting = max(results, key=lambda key: results[key]["mos_v"][1])
    print(f"* largest sg13_lv terminal voltage in {results[setting]['mos_v'][0]}, setting {setting}")
    _emit("mos_v_max_v", results[setting]["mos_v"][1])

    high, low = results["b31_on"], results["b31_off"]
    _emit_or_say("mode_match_pct", _attempt(
        lambda: measure.mode_match(high["ipeak"], _measured(high["rise"]), low["ipeak"], _measured(low["rise"]))))


def stress_of(path):
    """Largest Vce of each HBT and the largest sg13_lv terminal voltage in one raw record."""
    record = measure.load_raw(path)
    nodes = {name[2:-1]: wave for name, wave in record.items() if name.startswith("v(")}
    hbts = stress.devices_in(kind="hbt")
    vces = measure.hbt_vce(nodes, hbts)
    steering = {name: nets for name, nets in hbts if _short(name) in STEERING}
    if len(steering) != len(STEERING):
        raise MeasureError(f"steering devices {', '.join(STEERING)} not all in the stress include")
    emitters = np.concatenate([nodes[nets[2]] for nets in steering.values()])
    return {
        "vce_each": {_short(name): float(np.max(vce)) for name, vce in vces.items()},
        "mos_v": measure.terminal_voltage_max(nodes, stress.devices_in(kind="device")),
        "levels": {"ce_min": float(np.min(emitters)), "ce_max": float(np.max(emitters)),
                   "steer_vce_min": float(min(np.min(vces[name]) for name in steering))},
    }


# the ANT-side devices of the impulse and plateau steering pairs
STEERING = ("xsw_xqi1", "xsw_xqp1")


def _short(path):
    """Device path without the top instance, as a figure name: xdut.xsw.xq2 -> xsw_xq2."""
    return path.split(".", 1)[-1].replace(".", "_")


def _largest_vce(results):
    """Largest Vce of each device over several settings."""
    devices = {}
    for figures in results:
        for name, value in figures["vce_each"].items():
            devices[name] = max(devices.get(name, -np.inf), value)
    return devices


CORE_SETTINGS = ("a0_on", "b31_off")
CORE_BLOCKS = (("xdrv", "driver"), ("xsw", "switch"))


def core(folder):
    """Largest Vce over the drawn driver's and switch's HBTs, and the least peak antenna current."""
    results = {}
    for setting in CORE_SETTINGS:
        record = measure.load_wrdata(folder / f"core_{setting}.txt")
        t, current = _columns(record, "time", "i(vma)")
        edges, period = response_periods(record)
        if edges.size == 0:
            raise MeasureError(f"core_{setting}.txt holds no whole trigger period")
        results[setting] = {"ipeak": measure.ipeak(t, current, edges[-1], edges[-1] + period)}
        results[setting].update(stress_of(folder / f"stress_{setting}.raw"))
        print(f"* setting {setting}")
        _emit("ipeak_ma", results[setting]["ipeak"], 1e3)

    devices = _largest_vce(results.values())
    print("* every setting")
    for prefix, block in CORE_BLOCKS:
        mine = {name: value for name, value in devices.items() if name.startswith(prefix + "_")}
        if not mine:
            raise MeasureError(f"no HBT of the {block} ({prefix}) in the stress include")
        for name, value in sorted(mine.items()):
            _emit(f"vce_{name}_v", value)
        name, value = measure.worst(mine, "max")
        print(f"* largest {block} Vce in {name}")
        _emit(f"{block}_vce_max_v", value)
    setting, least = measure.worst({setting: figures["ipeak"] for setting, figures in results.items()}, "min")
    print(f"* least peak in {setting}")
    _emit("ipeak_ma", least, 1e3)


def _measured(value):
    if isinstance(value, NotMeasured):
        raise MeasureError(value)
    return value


def first_switch_edge(path):
    """Switch current of one record, its first trigger edge and its ON edge."""
    t, trig, switch = _columns(measure.load_wrdata(path), "time", "v(trig)", "i(vms)")
    edge = measure.rising_edges(t, trig)[0]
    return t, switch, edge, measure.on_edge(t, switch, edge, min(edge + LATENCY_MAX, t[-1]))


def switch_td(path):
    """td of the switch current on the first trigger of one record."""
    t, switch, edge, t_on = first_switch_edge(path)
    return measure.td(t, switch, edge, t_on + SETTLE)


def _steps(td_by_code):
    """Steps per code between the measured codes of one range."""
    codes = sorted(td_by_code)
    return [(td_by_code[b] - td_by_code[a]) / (b - a) for a, b in zip(codes, codes[1:])]


def _td_ranges(folder, codes):
    ranges = {}
    for prefix in ("a", "b"):
        ranges[prefix] = {code: switch_td(folder / f"td_{prefix}{code}.txt") for code in codes}
        for code, value in ranges[prefix].items():
            _emit(f"td_{prefix}{code}_ps", value, 1e12)
    return ranges


def td(folder):
    ranges = _td_ranges(folder, (0, 15, 16, 31))
    _emit("a_lo_ps", ranges["a"][0], 1e12)
    _emit("a_hi_ps", ranges["a"][31], 1e12)
    _emit("b_lo_ps", ranges["b"][0], 1e12)
    _emit("b_hi_ps", ranges["b"][31], 1e12)
    steps = _steps(ranges["a"]) + _steps(ranges["b"])
    _emit("step_max_ps", max(steps), 1e12)
    _emit("step_min_ps", min(steps), 1e12)


def tdmsb(folder):
    ranges = _td_ranges(folder, (15, 16))
    steps = _steps(ranges["a"]) + _steps(ranges["b"])
    _emit("step_max_ps", max(steps), 1e12)
    _emit("step_min_ps", min(steps), 1e12)


def train(folder):
    record = measure.load_wrdata(folder / "train.txt")
    t, current, switch, power = _columns(record, "time", "i(vma)", "i(vms)", "psupply")
    edges, period = response_periods(record)
    _emit("triggers", edges.size)
    _emit("pulses_ok", measure.pulses_ok(t, current, edges, period))
    half = edges.size // 2
    _emit("power_mw", measure.mean_power(t, power, edges[half], edges[-1] + period), 1e3)

    # drift from the first to the last pulse, printed for the record
    first = measure.ipeak(t, current, edges[0], edges[0] + period)
    last = measure.ipeak(t, current, edges[-1], edges[-1] + period)
    if first < PULSE_THRESHOLD:
        print(f"* drift not measured: the first trigger gave no pulse ({first * 1e3:.3g} mA)")
        return
    tds = [measure.td(t, switch, edge, measure.on_edge(t, switch, edge, edge + 0.5 * period) + SETTLE)
           for edge in (edges[0], edges[-1])]
    _emit("ipeak_first_ma", first, 1e3)
    _emit("ipeak_drift_pct", 100 * (last - first) / first)
    _emit("td_drift_ps", tds[1] - tds[0], 1e12)


def td_v1(folder):
    paths = sorted(folder.glob("tdv1_*.txt"))
    if not paths:
        raise MeasureError(f"no tdv1_*.txt record in {folder}")
    for path in paths:
        t, switch, edge, t_on = first_switch_edge(path)
        offset = path.stem.split("_")[1]
        print(f"* V1 - REF = {offset} V")
        _emit("td_ps", measure.td(t, switch, edge, t_on + SETTLE), 1e12)
        ion = measure.ipeak(t, switch, t_on - GUARD, t_on + SETTLE)
        _emit("ion_ma", ion, 1e3)
        _emit("off_level", float(np.interp(t_on + SETTLE, t, switch)) / ion)


RATE_SETTINGS = ("a0", "b31")
RATES = ("1g", "5g")


def last_td(path):
    """td of the switch current on the last whole trigger period of one record."""
    record = measure.load_wrdata(path)
    t, switch = _columns(record, "time", "i(vms)")
    edges, period = response_periods(record)
    if edges.size == 0:
        raise MeasureError(f"{path.name} holds no whole trigger period")
    t_on = measure.on_edge(t, switch, edges[-1], edges[-1] + 0.5 * period)
    return measure.td(t, switch, edges[-1], t_on + SETTLE)


def rate(folder):
    """Change of td between the last pulses at the two trigger rates, largest over the settings."""
    change = {}
    for setting in RATE_SETTINGS:
        tds = {}
        for suffix in RATES:
            tds[suffix] = last_td(folder / f"rate_{setting}_{suffix}.txt")
            _emit(f"td_{setting}_{suffix}_ps", tds[suffix], 1e12)
        change[setting] = abs(tds["5g"] - tds["1g"])
    setting, largest = measure.worst(change, "max")
    print(f"* largest change in {setting}")
    _emit("td_rate_ps", largest, 1e12)


RING_CODES = ("a0", "a10", "a20", "a31", "b0", "b10", "b20", "b31")


def ring(folder):
    """Suppression of the far-field ringing at each candidate code; the best is the trimmed part."""
    suppression = {}
    for code in RING_CODES:
        t_on = {}
        for mode in ("on", "off"):
            t_on[mode] = first_switch_edge(folder / f"ring_{code}_{mode}.txt")[3]
        high = _columns(measure.load_wrdata(folder / f"ff_{code}_on.txt"), "time", "v(vff)")
        low = _columns(measure.load_wrdata(folder / f"ff_{code}_off.txt"), "time", "v(vff)")
        # A code whose far field has no main lobe (no pulse formed) cannot be trimmed to.
        value = _attempt(lambda: measure.ringing_db(*high, *low, t_on["on"], t_on["off"], LOOP_PERIOD))
        _emit_or_say(f"supp_{code}_db", value)
        if not isinstance(value, NotMeasured):
            suppression[code] = value
    if not suppression:
        print("* supp_db not measured: no code gave a far-field main lobe")
        return
    code, best = measure.worst(suppression, "max")
    print(f"* best code {code}")
    _emit("supp_db", best)


BENCHES = {"core": core, "rate": rate, "ring": ring, "pulse": pulse, "td": td, "tdmsb": tdmsb, "train": train, "td_v1": td_v1}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m botspark.figures {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[0]](folder)
    except MeasureError as err:
        print(f"figures: {argv[0]}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
