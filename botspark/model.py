"""botspark's real-number model: block runs at the corner, the model's parameters, its records and figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from botspark import figures, logic, measure
from botspark.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "botspark_model.sv"
RECORD_BENCH = ROOT / "benches" / "model" / "model_tb.sv"
DECKS = ROOT / "benches" / "model"

V1_POINTS = 8
V1_MARGIN = 2e-3
V1_PER_CURRENT = 430.0         # ohm, the DAC's rppd from V1 to REF, for the first guess of a lift
FIT_ROUNDS = 6
NO_PULSE = 5e-3
FIT_TOLERANCE = 0.01e-12
LEAD = 25e-12
TABLE_STEP = 0.1e-12
TABLE_POINTS = 2048
SAMPLE = 0.1e-12
RECORD_TAIL = 450e-12
FIRST_TRIGGER = 60e-12
ROW_CODES = (0, 15, 16, 31)
RANGES = ("a", "b")


class ModelError(RuntimeError):
    """A block run or a model run that failed."""


# Block runs

def signoff_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)} (run through signoff)")
    return {name: os.environ[name] for name in names}


def write_spiceinit(folder):
    """The kit's compiled device models, as signoff loads them for its own decks."""
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise ModelError("no OSDI device models of the kit under $PDK_ROOT/ihp-sg13g2")
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))


def deck_text(template, header, netlist, tokens):
    """A block deck: its title, the corner's header and cells, then the template's body."""
    lines = template.read_text().splitlines()
    body = "\n".join(lines[1:])
    for token, value in {"$ROOT": str(ROOT), **tokens}.items():
        body = body.replace(token, value)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


# ngspice can print an error in the middle of a progress line, so it is looked for anywhere
FAILED_RUN = re.compile(r"error:|fatal|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


def run_deck(folder, env, name, tokens=None):
    """Run one of benches/model's decks in the run folder; its log is NAME.log."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(DECKS / f"{name}.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], tokens or {}))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failure = FAILED_RUN.search(text)
    if status != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {status}"
        raise ModelError(f"{deck}: {reason} (see {log})")
    return text


HOLD = 2e-9
HOLD_PER_BIT = 1e-9
SETTLE_CHECK = 0.5e-9
SETTLED = 0.5e-3
EDGE = 50e-12
PINS = ("RNG", "TD4", "TD3", "TD2", "TD1", "TD0")


def hold_ends(count=64):
    """End of each setting's hold: 2 ns, and 1 ns more for each pin that changed on entering it."""
    ends, t = [], 0.0
    for setting in range(count):
        changed = bin(setting ^ (setting - 1)).count("1") if setting else 1
        t += HOLD + HOLD_PER_BIT * changed
        ends.append(t)
    return np.array(ends)


def settings_include(vdd):
    """PWL sources of RANGE and TD[4:0] that step through the 64 settings, A0 to B31."""
    ends = hold_ends()
    starts = np.concatenate([[0.0], ends[:-1]])
    lines = []
    for position, pin in enumerate(PINS):
        bit = 5 - position
        points = []
        for setting in range(64):
            level = vdd * ((setting >> bit) & 1)
            start = starts[setting] + (EDGE if setting else 0.0)
            points += [f"{start:.4e} {level:.4g}", f"{ends[setting]:.4e} {level:.4g}"]
        lines.append(f"V{pin} {pin}S 0 PWL({' '.join(points)})")
        lines.append(f"R{pin} {pin}S {'RANGE' if pin == 'RNG' else pin} 1k")
    return "\n".join(lines) + "\n"


def parse_v1_table(path):
    """V1 at each (range, code) at the end of each setting's hold, checked for settling."""
    record = measure.load_wrdata(path)
    t, v1 = figures._columns(record, "time", "v(xdut.v1)")
    ends = hold_ends() - 0.1 * SETTLE_CHECK
    if t[-1] < ends[-1]:
        raise MeasureError(f"{path}: the sweep stops at {t[-1]:.4g} s, before the last setting")
    late = np.interp(ends, t, v1)
    early = np.interp(ends - SETTLE_CHECK, t, v1)
    moving = np.abs(late - early) > SETTLED
    if moving.any():
        setting = int(np.argmax(moving))
        raise MeasureError(f"V1 still moves by {abs(late - early)[setting] * 1e3:.2f} mV at the end of "
                           f"{RANGES[setting // 32]}{setting % 32}")
    return late.reshape(2, 32)


def v1_points(table):
    """The V1 targets of the V1-point runs, spanning every code of both ranges."""
    return np.linspace(float(np.min(table)) - V1_MARGIN, float(np.max(table)) + V1_MARGIN, V1_POINTS)


def reached_v1(folder, table):
    """V1 that each V1-point run reached at its operating point, checked to span every code."""
    reached = np.array([figures._columns(measure.load_wrdata(folder / f"v1_point_{k}.txt"), "v(xdut.v1)")[0][0]
                        for k in range(V1_POINTS)])
    if np.any(np.diff(reached) <= 0):
        raise MeasureError(f"the V1-point runs reached V1 out of order: {np.round(reached, 4)}")
    low, high = float(np.min(table)), float(np.max(table))
    if reached[0] > low + V1_MARGIN or reached[-1] < high - V1_MARGIN:
        raise MeasureError(f"the runs reached V1 {reached[0]:.4f} to {reached[-1]:.4f} V, "
                           f"the codes need {low:.4f} to {high:.4f} V")
    return reached


# Parameters

def _table(t, i, start, stop, offset, scale):
    """(i - offset) / scale on the table grid from start to stop."""
    count = int(round((stop - start) / TABLE_STEP)) + 1
    if count < 2:
        raise MeasureError(f"edge table of {count} points")
    if count > TABLE_POINTS:
        raise MeasureError(f"edge table of {count} points, the model holds {TABLE_POINTS}")
    grid = start + TABLE_STEP * np.arange(count)
    return (np.interp(grid, t, i) - offset) / scale


def on_edge_alone(folder):
    """The run with the OFF edge disabled: its record, ON edge, base current and ON height."""
    t, on_only, edge, t_on = figures.first_switch_edge(folder / "v1_on_only.txt")
    i_base = float(np.interp(edge, t, on_only))
    i_on = measure.ipeak(t, on_only, t_on - figures.GUARD, t_on + figures.SETTLE) - i_base
    if i_on < NO_PULSE:
        raise MeasureError(f"the whole circuit gives an ON edge of {i_on * 1e3:.3g} mA here, no pulse to model")
    return t, on_only, edge, t_on, i_base, i_on


def extract(folder, v1):
    """Model parameters from the V1-point runs and the ON-only run."""
    points = reached_v1(folder, v1)
    td = np.array([figures.switch_td(folder / f"v1_point_{k}.txt") for k in range(V1_POINTS)])
    middle = V1_POINTS // 2

    # ON edge alone
    t, on_only, edge, t_on, i_base, i_on = on_edge_alone(folder)
    trig = measure.load_wrdata(folder / "v1_on_only.txt")["v(trig)"]

    # release after the falling trigger edge, on the ON edge alone
    falls = measure.falling_edges(t, trig)
    falls = falls[falls > edge]
    if falls.size == 0:
        raise MeasureError("no falling trigger edge in the ON-only run")
    held = float(np.interp(t_on + figures.SETTLE, t, on_only)) - i_base
    released = measure._crossings(*measure._clip(t, on_only, t_on + figures.SETTLE, t[-1]),
                                  i_base + 0.5 * held, False)
    t_release = measure._first(released, "release 50% crossing")
    release_level = float(np.interp(t_release - LEAD, t, on_only)) - i_base
    end = min(t[-1], t_release + 60e-12)

    # OFF step at the middle point, against the ON edge alone, up to the release or the record's end
    record = measure.load_wrdata(folder / f"v1_point_{middle}.txt")
    t_mid, i_mid = figures._columns(record, "time", "i(vms)")
    if t_mid.size > t.size or not np.allclose(t_mid, t[:t_mid.size]):
        raise MeasureError("the ON-only run and the middle point are on different time grids")
    t_off = measure.on_edge(t_mid, i_mid, edge, edge + figures.LATENCY_MAX) + td[middle]
    plateau = float(np.interp(t_off + figures.SETTLE, t_mid, i_mid)) - i_base
    step = on_only[:t_mid.size] - i_mid
    off_end = min(t_release - LEAD, t_mid[-1])

    return {
        "v1": v1,
        "curve": list(zip(points, td)),
        "measured": list(zip(points, td)),
        "latency_ps": (t_on - edge) * 1e12,
        "release_latency_ps": (t_release - falls[0]) * 1e12,
        "lead_ps": LEAD * 1e12,
        "step_ps": TABLE_STEP * 1e12,
        "i_base": i_base,
        "i_on": i_on,
        "i_plateau": plateau,
        "on": _table(t, on_only, t_on - LEAD, t_release - LEAD, i_base, i_on),
        "off": _table(t_mid, step, t_off - LEAD, off_end, 0.0, i_on - plateau),
        "release": _table(t, on_only, t_release - LEAD, end, i_base, release_level),
    }


def write_parameters(path, parameters, corner, source):
    lines = [f"# botspark model parameters at {corner}, written by python3 -m botspark.model from {source}"]
    for rng in range(2):
        lines += [f"v1 {rng} {code} {parameters['v1'][rng, code]:.6f}" for code in range(32)]
    lines += [f"curve {k} {v1:.6f} {td * 1e12:.5f}" for k, (v1, td) in enumerate(parameters["curve"])]
    if "measured" in parameters:
        lines += [f"# measured {k} {v1:.6f} {td * 1e12:.5f}" for k, (v1, td) in enumerate(parameters["measured"])]
    for name in ("latency_ps", "release_latency_ps", "lead_ps", "step_ps"):
        lines.append(f"{name} {parameters[name]:.5f}")
    for name in ("i_base", "i_on", "i_plateau"):
        lines.append(f"{name} {parameters[name]:.7e}")
    for name in ("on", "off", "release"):
        lines += [f"{name} {k} {value:.6f}" for k, value in enumerate(parameters[name])]
    path.write_text("\n".join(lines) + "\n")


# Model records

def compile_model(folder):
    binary = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(RECORD_BENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def model_record(binary, parameters, out, rng, code, offen=1, ftrig_ghz=5.0, triggers=1, stop=None):
    """One record of the model, in the transistor benches' wrdata columns."""
    period = 1e-9 / ftrig_ghz
    if stop is None:
        stop = FIRST_TRIGGER + (triggers - 0.5) * period + RECORD_TAIL
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+params={parameters}", f"+out={out}", f"+range={rng}", f"+code={code}",
         f"+offen={offen}", f"+ftrig_ghz={ftrig_ghz}", f"+triggers={triggers}",
         f"+first_ps={FIRST_TRIGGER * 1e12}", f"+stop_ps={stop * 1e12}", f"+sample_ps={SAMPLE * 1e12}"],
        capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or not Path(out).exists():
        raise ModelError(f"model run {out} failed: {result.stdout.strip()} {result.stderr.strip()}")
    return out


# Spectra

def spectrum(t, v, resolution=0.1e9):
    """One-sided Fourier transform of a record (V s), zero-padded to the resolution."""
    step = float(np.median(np.diff(t)))
    grid = np.arange(t[0], t[-1], step)
    samples = np.interp(grid, t, v)
    count = max(grid.size, int(np.ceil(1.0 / (resolution * step))))
    transform = np.fft.rfft(samples, count) * step
    return np.fft.rfftfreq(count, step), np.abs(transform)


def bandwidth(frequency, magnitude, db=10.0):
    """Width of the band around the spectral peak within db of it, in power."""
    top = int(np.argmax(magnitude))
    if magnitude[top] <= 0:
        raise MeasureError("no spectrum")
    floor = magnitude[top] * 10 ** (-db / 20)
    below = magnitude < floor
    low = top
    while low > 0 and not below[low - 1]:
        low -= 1
    high = top
    while high < magnitude.size - 1 and not below[high + 1]:
        high += 1
    if low == 0 or high == magnitude.size - 1:
        raise MeasureError(f"the {db:g}-dB band reaches the end of the spectrum")
    # straight-line edges between samples
    f_low = np.interp(floor, [magnitude[low - 1], magnitude[low]], [frequency[low - 1], frequency[low]])
    f_high = np.interp(floor, [magnitude[high + 1], magnitude[high]], [frequency[high + 1], frequency[high]])
    return float(f_high - f_low)


def comb_lines(t, v, ftrig, count):
    """Amplitudes (V) of the first lines of a train of this pulse at the trigger rate."""
    frequency, magnitude = spectrum(t, v)
    lines = ftrig * np.arange(1, count + 1)
    if lines[-1] > frequency[-1]:
        raise MeasureError("comb lines beyond the record's Nyquist frequency")
    return lines, 2.0 * ftrig * np.interp(lines, frequency, magnitude)


# The model bench

def characterise(folder, env, agreement):
    write_spiceinit(folder)
    (folder / "settings.inc").write_text(settings_include(float(os.environ["SIGNOFF_VDD"])))
    run_deck(folder, env, "v1_codes", {"$STOP": f"{hold_ends()[-1]:.5g}"})
    v1 = parse_v1_table(folder / "v1_codes.txt")
    # the ON edge alone first, which also shows whether there is a pulse to model at all
    points = v1_points(v1)
    middle = {"$MIDDLE_INDEX": str(V1_POINTS // 2),
              "$MIDDLE_LIFT": f"{(points[V1_POINTS // 2] - v1[1, 31]) / V1_PER_CURRENT:.6e}"}
    run_deck(folder, env, "v1_on_only", middle)
    on_edge_alone(folder)
    run_deck(folder, env, "v1_points", {"$POINTS": " ".join(f"{v:.6f}" for v in points), **middle})
    if agreement:
        run_deck(folder, env, "codes")
    binary = compile_model(folder)
    parameters = fit_delays(folder, binary, extract(folder, v1), env["SIGNOFF_CORNER"])
    path = folder / "model.params"
    write_parameters(path, parameters, env["SIGNOFF_CORNER"], "the block runs in this folder")
    return path, binary


def fit_delays(folder, binary, parameters, corner):
    """OFF delays at the V1 points that give the model the td measured on the V1-point runs.

    The model's own edges overlap, so the td measured on its pulse differs from the delay
    between its edge tables. Each round runs the model at the V1 points and moves every
    delay along the secant of its last two rounds, until the td misses by under FIT_TOLERANCE;
    the best delay of each point is kept. Where the transistors' td jumps onto later ringing
    the model may not follow, and the miss printed says so.
    """
    points, measured = (np.array(column) for column in zip(*parameters["measured"]))
    trial = dict(parameters)
    trial["v1"] = np.full((2, 32), points[-1])
    trial["v1"][0, :V1_POINTS] = points
    path = folder / "fit.params"

    def model_at(delays):
        trial["curve"] = list(zip(points, delays))
        write_parameters(path, trial, corner, "a fitting round on the block runs in this folder")
        return np.array([figures.switch_td(model_record(binary, path, folder / f"fit_{k}.txt", 0, k))
                         for k in range(V1_POINTS)])

    delays, previous = measured.copy(), None
    best_delays, best_miss = delays.copy(), np.full(V1_POINTS, np.inf)
    for _ in range(FIT_ROUNDS):
        model = model_at(delays)
        miss = measured - model
        better = np.abs(miss) < best_miss
        best_delays[better], best_miss[better] = delays[better], np.abs(miss[better])
        if np.max(best_miss) < FIT_TOLERANCE:
            break
        # the secant where the td follows the delay, else a plain step
        slope = np.ones(V1_POINTS)
        if previous is not None:
            with np.errstate(divide="ignore", invalid="ignore"):
                secant = (model - previous[1]) / (delays - previous[0])
            usable = np.isfinite(secant) & (secant > 0.2) & (secant < 5.0)
            slope[usable] = secant[usable]
        previous = (delays, model)
        delays = delays + miss / slope
    print(f"* model against the V1-point runs: {np.max(best_miss) * 1e12:.4f} ps")
    delays = best_delays
    fitted = dict(parameters)
    fitted["curve"] = list(zip(points, delays))
    return fitted


def model_td(folder, binary, parameters):
    """td of the model at every code of both ranges, one trigger each at 5 GHz."""
    td = np.empty((2, 32))
    for rng, prefix in enumerate(RANGES):
        for code in range(32):
            out = model_record(binary, parameters, folder / f"model_{prefix}{code}.txt", rng, code)
            td[rng, code] = figures.switch_td(out)
    return td


def print_td(td):
    for rng, prefix in enumerate(RANGES):
        for code in range(32):
            figures._emit(f"td_{prefix}{code}_ps", td[rng, code], 1e12)
    figures._emit("a_lo_ps", np.min(td[0]), 1e12)
    figures._emit("a_hi_ps", np.max(td[0]), 1e12)
    figures._emit("b_lo_ps", np.min(td[1]), 1e12)
    figures._emit("b_hi_ps", np.max(td[1]), 1e12)
    steps = np.diff(td, axis=1)
    figures._emit("step_max_ps", np.max(steps), 1e12)
    figures._emit("step_min_ps", np.min(steps), 1e12)


def agreement(folder, td):
    errors = {}
    for rng, prefix in enumerate(RANGES):
        for code in ROW_CODES:
            transistors = figures.switch_td(folder / f"code_{prefix}{code}.txt")
            print(f"* {prefix}{code}: transistors {transistors * 1e12:.3f} ps, model {td[rng, code] * 1e12:.3f} ps")
            errors[f"{prefix}{code}"] = abs(td[rng, code] - transistors)
    setting, worst = measure.worst(errors, "max")
    print(f"* largest difference at {setting}")
    figures._emit("td_err_ps", worst, 1e12)


def far_field(folder, binary, parameters):
    """10-dB bandwidth of every code's pulse (least printed), and the comb lines at 1 and 5 GHz."""
    widths = {}
    for rng, prefix in enumerate(RANGES):
        for code in range(32):
            record = measure.load_wrdata(folder / f"model_{prefix}{code}.txt")
            widths[f"{prefix}{code}"] = bandwidth(*spectrum(record["time"], record["v(vff)"]))
    setting, least = measure.worst(widths, "min")
    print(f"* least 10-dB bandwidth at {setting}")
    figures._emit("bw10_ghz", least, 1e-9)

    for ftrig_ghz in (1.0, 5.0):
        out = model_record(binary, parameters, folder / f"comb_{ftrig_ghz:g}g.txt", 0, 16, ftrig_ghz=ftrig_ghz,
                           stop=FIRST_TRIGGER + 1e-9 / ftrig_ghz + 1.5e-9)
        record = measure.load_wrdata(out)
        lines, amplitude = comb_lines(record["time"], record["v(vff)"], ftrig_ghz * 1e9, int(300 / ftrig_ghz))
        with open(folder / f"comb_{ftrig_ghz:g}g.csv", "w") as table:
            table.write("frequency_ghz,amplitude_v\n")
            table.writelines(f"{f * 1e-9:.3f},{a:.6e}\n" for f, a in zip(lines, amplitude))
        top = int(np.argmax(amplitude))
        figures._emit(f"comb_{ftrig_ghz:g}g_peak_dbv", 20 * np.log10(amplitude[top]))
        figures._emit(f"comb_{ftrig_ghz:g}g_peak_ghz", lines[top], 1e-9)


def pulse_figures(folder, binary, parameters):
    """FWHM, rise and ringing on the model's waveform at A16, as the transistor benches measure them.

    The record with the OFF edge on is the one that model_td wrote for A16.
    """
    on = folder / "model_a16.txt"
    off = model_record(binary, parameters, folder / "model_a16_off.txt", 0, 16, offen=0)
    results = {}
    for name, path in (("on", on), ("off", off)):
        record = measure.load_wrdata(path)
        t = record["time"]
        edge = measure.rising_edges(t, record["v(trig)"])[0]
        t_on = measure.on_edge(t, record["i(vms)"], edge, edge + figures.LATENCY_MAX)
        results[name] = (t, record["v(vff)"], t_on - figures.GUARD)
        if name == "on":
            figures._emit("rise_ps", measure.rise(t, record["i(vma)"], t_on - figures.GUARD, t_on + figures.SETTLE), 1e12)
            figures._emit("ipeak_ma", measure.ipeak(t, record["i(vma)"], edge, t[-1]), 1e3)
            figures._emit("fwhm_ps", measure.fwhm(t, record["v(vff)"], t_on - figures.GUARD, 60e-12), 1e12)
    (t_on, v_on, e_on), (t_off, v_off, e_off) = results["on"], results["off"]
    figures._emit("ringing_db", measure.ringing_db(t_on, v_on, t_off, v_off, e_on, e_off, 60e-12))


def trim(folder, parameters):
    """The trim search on the model at this corner: misses and the largest residual in the ranges."""
    image = logic.compile_search("model", folder)
    found = logic.search_run(image, "model", parameters, folder)
    print(f"* {found['targets']} targets, {found['failures']} bench failures")
    figures._emit("misses", found["misses"])
    figures._emit("residual_ps", found["residual_max_fs"], 1e-3)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botspark.model", description=__doc__)
    parser.add_argument("--trim", action="store_true", help="run the trim search on the model instead")
    args = parser.parse_args(argv)
    try:
        env = signoff_environment()
        folder = Path(env["SIGNOFF_DIR"])
        parameters, binary = characterise(folder, env, not args.trim)
        print(f"* figures of the real-number model at {env['SIGNOFF_CORNER']}, "
              f"its parameters from the block runs in {folder}")
        if args.trim:
            trim(folder, parameters)
            return 0
        td = model_td(folder, binary, parameters)
        print_td(td)
        agreement(folder, td)
        far_field(folder, binary, parameters)
        pulse_figures(folder, binary, parameters)
    except (MeasureError, ModelError, logic.BenchError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
