import shutil

import numpy as np
import pytest

from botspark import figures, measure, stress
from test_measure import write_raw
from botspark.figures import PULSE_SETTINGS, RING_CODES

PS = 1e-12
MA = 1e-3
MW = 1e-3
FINE = 0.2 * PS
SIGMA_PER_FWHM = 1 / (2 * np.sqrt(2 * np.log(2)))
RISE_PER_SIGMA = np.sqrt(2 * np.log(10)) - np.sqrt(2 * np.log(10 / 9))
ON_DELAY = 15 * PS
LOBE_DELAY = 5 * PS


# Waveforms

def grid(stop, *spans, start=0.0):
    """Time points every 1 ps, and every 0.2 ps inside the spans."""
    pieces = [np.arange(start, stop, PS), [stop], *(np.arange(low, high, FINE) for low, high in spans)]
    t = np.unique(np.round(np.concatenate(pieces) / FINE)) * FINE
    return t[(t > start - FINE / 2) & (t < stop + FINE / 2)]


def around(edges):
    return [(edge + low, edge + high) for edge in edges for low, high in ((10 * PS, 35 * PS), (60 * PS, 70 * PS))]


def gauss(t, center, sigma, height):
    return height * np.exp(-0.5 * ((t - center) / sigma) ** 2)


def step(t, at, height):
    return 0.5 * height * (1 + np.tanh((t - at) / PS))


def trigger(t, edges, period):
    corners = []
    for edge in edges:
        corners += [(edge - 25 * PS, 0.0), (edge + 25 * PS, 1.2),
                    (edge + period / 2 - 25 * PS, 1.2), (edge + period / 2 + 25 * PS, 0.0)]
    times, values = zip(*corners)
    return np.interp(t, times, values)


def switch(t, t_on, td=None, drop=0.5, on=15 * MA):
    # With td None there is no OFF edge, as with OFF_EN low.
    remaining = on if td is None else (1 - drop) * on
    current = step(t, t_on, on) + step(t, t_on + 50 * PS, -remaining)
    if td is not None:
        current += step(t, t_on + td, -drop * on)
    return current


def far_field(t, t_on, fwhm, ring=0.0):
    peak = t_on + LOBE_DELAY
    v = gauss(t, peak, fwhm * SIGMA_PER_FWHM, 1.0) + gauss(t, t_on - PS, 0.6 * PS, -0.5)
    x = t - peak - 5 * PS
    return v + np.where(x > 0, ring * np.exp(-x / (15 * PS)) * np.sin(2 * np.pi * x / (8 * PS)), 0.0)


def single(stop, td=None, drop=0.5):
    t = grid(stop, *around([60 * PS]))
    return {"time": t, "v(trig)": trigger(t, [60 * PS], 200 * PS), "i(vms)": switch(t, 60 * PS + ON_DELAY, td, drop)}


# Files

def write(path, columns):
    data = np.column_stack(list(columns.values()))
    np.savetxt(path, data, fmt="%.12e", header=" ".join(columns), comments="")


def edit(path, change):
    names = path.read_text().split("\n", 1)[0].split()
    columns = dict(zip(names, np.loadtxt(path, skiprows=1).T))
    change(columns)
    write(path, columns)


def garble(path, text, row=50, column=2):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


# Benches

PERIOD = 160 * PS
FIRST = 60 * PS
DEVICES = ("q2", "qi1", "qe1", "qr")
SETTINGS = {
    "a0_on": (30 * MA, 1.8 * PS, 6.5 * PS, 3.0 * PS),
    "b31_on": (26 * MA, 2.0 * PS, 13.5 * PS, 3.5 * PS),
    "b31_off": (25 * MA, 2.2 * PS, None, 4.0 * PS),
}
VCE = {"a0_on": (1.45, 0.90, 1.10, 0.70), "b31_on": (1.20, 1.00, 1.30, 0.80), "b31_off": (1.30, 1.05, 1.00, 0.95)}
VCE_REVERSED = {setting: VCE[other][::-1] for setting, other in zip(PULSE_SETTINGS, PULSE_SETTINGS[::-1])}


# The stress include of these tests: two sg13_lv devices, the pulse bench's four HBTs
# (named as the devices above) and four HBTs of the drawn blocks for the core bench.
CORE_HBTS = ("xdrv.xq3", "xdrv.xqe1", "xsw.xq2", "xsw.xqi1", "xsw.xqp1")
STRESS_INCLUDE = ("* test include\n* kinds\n"
                  "* device xdut.xsw.xmb xdut.xsw.b2 xdut.nb 0 0\n* device xdut.xdac.xmu xdut.xdac.u xdut.nb 0 0\n"
                  + "".join(f"* hbt xdut.{name} xdut.{name}.c xdut.{name}.b xdut.{name}.e\n" for name in DEVICES + CORE_HBTS))
# peak of xdut.xsw.b2 and of xdut.xdac.u in each setting
STRESS = {"a0_on": (1.2, 0.9), "b31_on": (1.45, 1.0), "b31_off": (1.3, 1.1)}
STRESS_REVERSED = {"a0_on": (0.9, 1.45), "b31_on": (1.0, 1.2), "b31_off": (1.1, 1.3)}


@pytest.fixture(autouse=True, scope="module")
def stress_include(tmp_path_factory):
    include = tmp_path_factory.mktemp("include") / "stress.inc"
    include.write_text(STRESS_INCLUDE)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(stress, "INCLUDE", include)
        yield include


def stress_record(folder, setting, mos_peaks=(0.5, 0.5), vce=None):
    """Raw record of every net of the test include; an HBT not in vce peaks at 0.1 V."""
    t = np.linspace(0.0, 1e-9, 400)
    shape = 0.8 + 0.2 * np.cos(2 * np.pi * t / PERIOD)
    columns = {"time": t, "v(xdut.xsw.b2)": mos_peaks[0] * shape, "v(xdut.xdac.u)": mos_peaks[1] * shape,
               "v(xdut.nb)": 0.6 + 0 * t}
    # every emitter runs from 0.24 to 0.4 V, so the common emitters and the steering Vce are known
    for name in DEVICES + CORE_HBTS:
        columns[f"v(xdut.{name}.c)"] = ((vce or {}).get(name, 0.1) + 0.4) * shape
        columns[f"v(xdut.{name}.b)"] = 0.9 + 0 * t
        columns[f"v(xdut.{name}.e)"] = 0.4 * shape
    write_raw(folder / f"stress_{setting}.raw", columns)


def pulse_bench(folder, settings=SETTINGS, vce=VCE, edges=5, missing=(), stress_peaks=STRESS):
    starts = FIRST + PERIOD * np.arange(edges)
    t = grid(FIRST + 4 * PERIOD + 20 * PS, *around(starts))
    # The figures come from the last full period, so the earlier pulses are made larger, slower and later.
    early = np.where(np.arange(edges) < 3, 1.15, 1.0)
    for setting, (peak, sigma, td, fwhm) in settings.items():
        antenna = sum(gauss(t, start + ON_DELAY + 5 * PS, sigma * scale, peak * scale)
                      for index, (start, scale) in enumerate(zip(starts, early)) if (setting, index) not in missing)
        switched = sum(switch(t, start + ON_DELAY, td and td * scale) for start, scale in zip(starts, early))
        columns = {"time": t, "v(trig)": trigger(t, starts, PERIOD), "i(vma)": antenna, "i(vms)": switched,
                   "vla": 0.2 * np.sin(2 * np.pi * t / (7 * PS))}
        write(folder / f"pulse_{setting}.txt", columns)

        t_on = starts[3] + ON_DELAY
        far = grid(t_on + 115 * PS, (t_on - 4 * PS, t_on + 12 * PS), start=t_on - 35 * PS)
        write(folder / f"ff_{setting}.txt", {"time": far, "v(vff)": far_field(far, t_on, fwhm)})
        stress_record(folder, setting, stress_peaks[setting], dict(zip(DEVICES, vce[setting])))


TD_MAX_A = {"a0": 6.0, "a15": 8.1, "a16": 8.28, "a31": 10.23, "b0": 9.0, "b15": 11.4, "b16": 11.51, "b31": 13.76}
TD_MAX_B = {"a0": 6.0, "a15": 8.85, "a16": 8.97, "a31": 11.07, "b0": 9.0, "b15": 11.4, "b16": 11.57, "b31": 13.07}
TD_FALLING = dict(TD_MAX_A, b16=11.3)


def td_bench(folder, table=TD_MAX_A, codes=(0, 15, 16, 31)):
    for name, value in table.items():
        if int(name[1:]) in codes:
            write(folder / f"td_{name}.txt", single(230 * PS, value * PS))


RING_BEST_FIRST = dict(zip(RING_CODES, (8, 2, 4, 0.5, 3, 2.5, 1.5, 5)))
RING_BEST_LAST = dict(zip(RING_CODES, (5, 1.5, 2.5, 3, 0.5, 4, 2, 8)))


def ring_bench(folder, ratios=RING_BEST_FIRST):
    # OFF_EN low rings ratio times stronger in amplitude, so the suppression is 20 log10(ratio).
    far = grid(190 * PS, (71 * PS, 87 * PS), start=40 * PS)
    for code, ratio in ratios.items():
        for mode, td, amplitude in (("on", 8 * PS, 0.05), ("off", None, 0.05 * ratio)):
            write(folder / f"ring_{code}_{mode}.txt", single(250 * PS, td))
            write(folder / f"ff_{code}_{mode}.txt", {"time": far, "v(vff)": far_field(far, 75 * PS, 3 * PS, amplitude)})


def train_bench(folder, count=6, missing=()):
    period = 200 * PS
    starts = 100 * PS + period * np.arange(count + 1)
    t = grid(100 * PS + count * period + 20 * PS, *around(starts))
    # Peak falls from 30 to 27 mA and td grows from 10 to 10.5 ps over the full periods.
    share = np.arange(count + 1) / (count - 1)
    antenna = sum(gauss(t, start + ON_DELAY + 5 * PS, 2 * PS, (30 - 3 * part) * MA)
                  for index, (start, part) in enumerate(zip(starts, share)) if index not in missing)
    current = sum(switch(t, start + ON_DELAY, (10 + 0.5 * part) * PS) for start, part in zip(starts, share))

    # The power-up surplus ends before the second half, and the ripple averages out over whole periods.
    ripple = 10 * MW * np.sin(2 * np.pi * (t - starts[0]) / period)
    power = 40 * MW + ripple + np.where(t < starts[count // 2] - period / 2, 25 * MW, 0.0)
    write(folder / "train.txt", {"time": t, "v(trig)": trigger(t, starts, period), "i(vma)": antenna,
                                 "i(vms)": current, "psupply": power})


def td_v1_bench(folder):
    for offset, td, drop in (("0.10", 9.0, 0.5), ("0.30", 11.2, 0.7)):
        columns = single(230 * PS, td * PS, drop)
        columns["v(v1)"] = np.full(columns["time"].size, 1.3)
        columns["v(xdac.ref)"] = np.full(columns["time"].size, 1.0)
        write(folder / f"tdv1_{offset}.txt", columns)


CORE_PEAKS = {"a0_on": 24 * MA, "b31_off": 21 * MA}
CORE_VCE = {"a0_on": {"xdrv.xq3": 1.40, "xdrv.xqe1": 1.10, "xsw.xq2": 1.20, "xsw.xqi1": 0.90},
            "b31_off": {"xdrv.xq3": 1.20, "xdrv.xqe1": 1.30, "xsw.xq2": 1.45, "xsw.xqi1": 0.95}}


def core_bench(folder, peaks=CORE_PEAKS, vce=CORE_VCE):
    starts = FIRST + PERIOD * np.arange(5)
    t = grid(FIRST + 4 * PERIOD + 20 * PS, *around(starts))
    # earlier pulses are larger, so only the last period may give the figure
    early = np.where(np.arange(starts.size) < 3, 1.2, 1.0)
    for setting, peak in peaks.items():
        columns = {"time": t, "v(trig)": trigger(t, starts, PERIOD),
                   "i(vma)": sum(gauss(t, start + ON_DELAY + 5 * PS, 2 * PS, peak * scale)
                                 for start, scale in zip(starts, early)),
                   "i(vms)": sum(switch(t, start + ON_DELAY) for start in starts)}
        write(folder / f"core_{setting}.txt", columns)
        stress_record(folder, setting, vce=vce[setting])


# td of each trigger of each record; the figure must come from the last one
RATE_TDS = {("a0", "1g"): (8.0, 7.0), ("a0", "5g"): (7.3, 7.6), ("b31", "1g"): (12.0, 12.0), ("b31", "5g"): (12.0, 12.1, 12.2, 12.5)}
RATE_TDS_REVERSED = {("a0", "1g"): (12.0, 12.0), ("a0", "5g"): (12.0, 12.1, 12.2, 12.5),
                     ("b31", "1g"): (8.0, 7.0), ("b31", "5g"): (7.3, 7.6)}


def rate_bench(folder, tds=RATE_TDS):
    for (setting, rate), values in tds.items():
        period = 1000 * PS if rate == "1g" else 192 * PS
        starts = FIRST + period * np.arange(len(values))
        t = grid(starts[-1] + period + 10 * PS, *around(starts))
        current = sum(switch(t, start + ON_DELAY, value * PS) for start, value in zip(starts, values))
        write(folder / f"rate_{setting}_{rate}.txt", {"time": t, "v(trig)": trigger(t, starts, period), "i(vms)": current})


BENCHES = {"core": core_bench, "rate": rate_bench, "pulse": pulse_bench, "td": td_bench, "tdmsb": lambda folder: td_bench(folder, codes=(15, 16)),
           "ring": ring_bench, "train": train_bench, "td_v1": td_v1_bench}


# Output

def run(capsys, bench, folder):
    code = figures.main([bench, str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def sections(out):
    """Figures under each '* ' line of the output, the leading ones under ''."""
    blocks, label = {"": {}}, ""
    for line in out.splitlines():
        if line.startswith("* "):
            label = line[2:]
            blocks[label] = {}
            continue
        name, value = line.split(" = ")
        assert name not in blocks[label]
        blocks[label][name] = float(value)
    return blocks


def measured(capsys, bench, folder):
    code, out, err = run(capsys, bench, folder)
    assert code == 0, err
    return sections(out)


# Pulse bench

@pytest.mark.parametrize("vce, largest, off, edges, missing, match, peaks, stressed", [
    (VCE, "q2", (25 * MA, 2.2 * PS), 5, (), 10.0, STRESS, "xdut.xsw.xmb, setting b31_on"),
    (VCE_REVERSED, "qr", (22.1 * MA, 2.1 * PS), 4, (("b31_off", 1),), 15.0, STRESS_REVERSED,
     "xdut.xdac.xmu, setting a0_on"),
])
def test_pulse(tmp_path, capsys, vce, largest, off, edges, missing, match, peaks, stressed):
    settings = dict(SETTINGS, b31_off=(*off, None, SETTINGS["b31_off"][3]))
    pulse_bench(tmp_path, settings, vce, edges, missing, peaks)
    blocks = measured(capsys, "pulse", tmp_path)
    stress_label = f"largest sg13_lv terminal voltage in {stressed}"
    assert list(blocks) == ["", *(f"setting {setting}" for setting in PULSE_SETTINGS), f"largest Vce in {largest}",
                            stress_label]

    for setting, (peak, sigma, td, fwhm) in settings.items():
        block = blocks[f"setting {setting}"]
        assert block.pop("pulses_ok") == 4 - sum(name == setting for name, _ in missing)
        assert block.pop("ipeak_ma") == pytest.approx(peak / MA, abs=1e-3)
        assert block.pop("rise_ps") == pytest.approx(RISE_PER_SIGMA * sigma / PS, abs=0.01)
        assert block.pop("fwhm_ps") == pytest.approx(fwhm / PS, abs=0.01)
        if td is not None:
            assert block.pop(f"td_{setting}_ps") == pytest.approx(td / PS, abs=0.02)
        # the release is one tanh step of width 1 ps
        assert block.pop(f"release_{setting}_ps") == pytest.approx(2 * np.arctanh(0.8), abs=0.02)
        # so is the ON edge of the switch current
        assert block.pop(f"switch_edge_{setting}_ps") == pytest.approx(2 * np.arctanh(0.8), abs=0.02)
        assert block.pop(f"ce_min_{setting}_v") == pytest.approx(0.24, abs=1e-4)
        assert block.pop(f"ce_max_{setting}_v") == pytest.approx(0.4, abs=1e-4)
        assert block.pop(f"steer_vce_min_{setting}_v") == pytest.approx(0.06, abs=1e-4)

    assert not blocks[""] and not blocks["setting a0_on"] and not blocks["setting b31_on"]
    devices = {f"vce_{device}_v": max(vce[setting][index] for setting in vce) for index, device in enumerate(DEVICES)}
    devices.update({f"vce_{name.replace('.', '_')}_v": 0.1 for name in CORE_HBTS})
    assert blocks["setting b31_off"] == pytest.approx(devices, abs=1e-9)
    assert blocks[f"largest Vce in {largest}"] == pytest.approx({"vce_max_v": 1.45}, abs=1e-9)
    assert blocks[stress_label] == pytest.approx({"mos_v_max_v": 1.45, "mode_match_pct": match}, abs=0.2)
    assert blocks[stress_label]["mos_v_max_v"] == pytest.approx(1.45, abs=1e-6)


# td benches

@pytest.mark.parametrize("table, steps, msb_steps", [
    (TD_MAX_A, (0.18, 0.11), (0.18, 0.11)),
    (TD_MAX_B, (0.19, 0.10), (0.17, 0.12)),
    (TD_FALLING, (0.18, -0.10), (0.18, -0.10)),
])
def test_td(tmp_path, capsys, table, steps, msb_steps):
    td_bench(tmp_path, table)
    measured_td = measured(capsys, "td", tmp_path)[""]
    measured_steps = {name: measured_td.pop(name) for name in ("step_max_ps", "step_min_ps")}
    expected = {f"td_{name}_ps": value for name, value in table.items()}
    expected.update(a_lo_ps=table["a0"], a_hi_ps=table["a31"], b_lo_ps=table["b0"], b_hi_ps=table["b31"])
    assert measured_td == pytest.approx(expected, abs=0.02)
    assert measured_steps == pytest.approx(dict(zip(measured_steps, steps)), abs=0.005)

    # tdmsb reads only the codes 15 and 16 of the same folder
    msb = measured(capsys, "tdmsb", tmp_path)[""]
    assert msb == pytest.approx(dict(zip(measured_steps, msb_steps), **{
        f"td_{name}_ps": table[name] for name in ("a15", "a16", "b15", "b16")}), abs=0.005)


# Train, ring and V1 runs

def test_train(tmp_path, capsys):
    train_bench(tmp_path)
    assert measured(capsys, "train", tmp_path)[""] == pytest.approx({
        "triggers": 6, "pulses_ok": 6, "power_mw": 40.0,
        "ipeak_first_ma": 30.0, "ipeak_drift_pct": -10.0, "td_drift_ps": 0.5}, abs=0.01)


def test_train_with_no_first_pulse_keeps_the_rows(tmp_path, capsys):
    train_bench(tmp_path, missing=(0,))
    code, out, err = run(capsys, "train", tmp_path)
    assert code == 0, err
    assert "* drift not measured: the first trigger gave no pulse" in out
    values = sections(out)[""]
    assert values["pulses_ok"] == 5 and values["power_mw"] == pytest.approx(40.0, abs=0.01)
    assert "ipeak_drift_pct" not in out


def test_pulse_setting_without_a_pulse_keeps_the_rows_it_can(tmp_path, capsys):
    pulse_bench(tmp_path)
    # no switch current and a small antenna current, as at a corner where the driver does not fire
    def quiet(columns):
        columns["i(vms)"] = np.zeros(columns["time"].size)
        columns["i(vma)"] = 1e-4 * np.ones(columns["time"].size)
    edit(tmp_path / "pulse_a0_on.txt", quiet)
    code, out, err = run(capsys, "pulse", tmp_path)
    assert code == 0, err
    block = out.split("* setting a0_on")[1].split("* setting b31_on")[0]
    assert "pulses_ok = 0" in block and "ipeak_ma = 0.1" in block
    for name in ("rise_ps", "fwhm_ps", "td_a0_on_ps", "switch_edge_a0_on_ps"):
        assert f"* {name} not measured:" in block
    assert "vce_max_v = " in out


def test_ring_code_without_a_lobe_is_left_out(tmp_path, capsys):
    ring_bench(tmp_path, RING_BEST_FIRST)
    # no pulse formed, so no far field at all
    edit(tmp_path / "ff_a0_on.txt", lambda columns: columns.update({"v(vff)": np.zeros(columns["time"].size)}))
    code, out, err = run(capsys, "ring", tmp_path)
    assert code == 0, err
    assert "* supp_a0_db not measured:" in out
    best = max((value for code, value in RING_BEST_FIRST.items() if code != "a0"))
    assert f"supp_db = {20 * np.log10(best):.6g}" in out


@pytest.mark.parametrize("ratios, best", [(RING_BEST_FIRST, "a0"), (RING_BEST_LAST, "b31")])
def test_ring(tmp_path, capsys, ratios, best):
    ring_bench(tmp_path, ratios)
    blocks = measured(capsys, "ring", tmp_path)
    expected = {f"supp_{code}_db": 20 * np.log10(ratio) for code, ratio in ratios.items()}
    assert blocks[""] == pytest.approx(expected, abs=0.01)
    assert blocks[f"best code {best}"] == pytest.approx({"supp_db": 18.06}, abs=0.01)


def test_td_v1(tmp_path, capsys):
    td_v1_bench(tmp_path)
    blocks = measured(capsys, "td_v1", tmp_path)
    assert list(blocks) == ["", "V1 - REF = 0.10 V", "V1 - REF = 0.30 V"]
    assert blocks["V1 - REF = 0.10 V"] == pytest.approx({"td_ps": 9.0, "ion_ma": 15.0, "off_level": 0.5}, abs=0.01)
    assert blocks["V1 - REF = 0.30 V"] == pytest.approx({"td_ps": 11.2, "ion_ma": 15.0, "off_level": 0.3}, abs=0.01)


# Core bench

CORE_SWAPPED = {"a0_on": CORE_VCE["b31_off"], "b31_off": CORE_VCE["a0_on"]}


@pytest.mark.parametrize("peaks, vce, least", [
    (CORE_PEAKS, CORE_VCE, "b31_off"),
    ({"a0_on": 21 * MA, "b31_off": 24 * MA}, CORE_SWAPPED, "a0_on"),
])
def test_core(tmp_path, capsys, peaks, vce, least):
    core_bench(tmp_path, peaks, vce)
    blocks = measured(capsys, "core", tmp_path)
    assert blocks["setting a0_on"]["ipeak_ma"] == pytest.approx(peaks["a0_on"] / MA, abs=0.01)
    assert blocks[f"least peak in {least}"]["ipeak_ma"] == pytest.approx(21, abs=0.01)
    assert blocks["largest driver Vce in xdrv_xq3"]["driver_vce_max_v"] == pytest.approx(1.40)
    assert blocks["largest switch Vce in xsw_xq2"]["switch_vce_max_v"] == pytest.approx(1.45)
    assert blocks["every setting"]["vce_xdrv_xqe1_v"] == pytest.approx(1.30)


def test_core_without_switch_hbts(tmp_path, capsys, monkeypatch):
    core_bench(tmp_path)
    include = tmp_path / "driver_only.inc"
    include.write_text("".join(line + "\n" for line in STRESS_INCLUDE.splitlines() if "xdut.xsw.xq" not in line))
    monkeypatch.setattr(stress, "INCLUDE", include)
    code, out, err = run(capsys, "core", tmp_path)
    assert code == 1 and "xsw" in err


# Rate bench

@pytest.mark.parametrize("tds, largest, change", [(RATE_TDS, "a0", 0.6), (RATE_TDS_REVERSED, "b31", 0.6)])
def test_rate(tmp_path, capsys, tds, largest, change):
    rate_bench(tmp_path, tds)
    blocks = measured(capsys, "rate", tmp_path)
    for (setting, rate), values in tds.items():
        assert blocks[""][f"td_{setting}_{rate}_ps"] == pytest.approx(values[-1], abs=0.02)
    assert blocks[f"largest change in {largest}"] == pytest.approx({"td_rate_ps": change}, abs=0.02)


# Usage and failures

def test_usage(tmp_path, capsys, monkeypatch):
    assert figures.main([]) == 2
    assert figures.main(["eye"]) == 2
    td_bench(tmp_path, codes=(15, 16))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["tdmsb"]) == 0
    assert "step_max_ps = " in capsys.readouterr().out


def flat_trigger(columns):
    columns["v(trig)"] = np.zeros(columns["time"].size)


def one_edge(columns):
    columns["v(trig)"] = trigger(columns["time"], [FIRST], PERIOD)


def drop_raw(file, name):
    def damage(folder):
        columns = measure.load_raw(folder / file)
        del columns[name]
        write_raw(folder / file, columns)
    return damage


def drop(file, name):
    return lambda folder: edit(folder / file, lambda columns: columns.pop(name))


@pytest.fixture(scope="module")
def intact(tmp_path_factory):
    folders = {}

    def build(bench):
        if bench not in folders:
            folders[bench] = tmp_path_factory.mktemp(bench)
            BENCHES[bench](folders[bench])
        return folders[bench]
    return build


@pytest.mark.parametrize("bench, damage", [
    pytest.param("pulse", lambda folder: (folder / "ff_a0_on.txt").unlink(), id="pulse-missing-file"),
    pytest.param("td", lambda folder: (folder / "td_b31.txt").unlink(), id="td-missing-file"),
    pytest.param("train", lambda folder: garble(folder / "train.txt", "2.5e-2x"), id="train-text"),
    pytest.param("td", lambda folder: garble(folder / "td_b15.txt", "nan"), id="td-nan"),
    pytest.param("ring", lambda folder: garble(folder / "ff_a0_off.txt", "nan", column=1), id="ring-nan"),
    pytest.param("td_v1", lambda folder: garble(folder / "tdv1_0.30.txt", "1.2.3"), id="td_v1-text"),
    pytest.param("pulse", drop_raw("stress_a0_on.raw", "v(xdut.q2.c)"), id="pulse-no-collector"),
    pytest.param("core", drop_raw("stress_b31_off.raw", "v(xdut.xsw.xq2.c)"), id="core-no-collector"),
    pytest.param("pulse", lambda folder: edit(folder / "pulse_a0_on.txt", one_edge), id="pulse-one-edge"),
    pytest.param("td", lambda folder: write(folder / "td_b16.txt", single(230 * PS)), id="td-no-off-edge"),
    pytest.param("tdmsb", lambda folder: edit(folder / "td_a16.txt", flat_trigger), id="tdmsb-flat-trigger"),
    pytest.param("ring", lambda folder: edit(folder / "ring_a10_off.txt", flat_trigger), id="ring-flat-trigger"),
    pytest.param("pulse", drop("pulse_a0_on.txt", "i(vma)"), id="pulse-no-i(vma)"),
    pytest.param("td", drop("td_a15.txt", "i(vms)"), id="td-no-i(vms)"),
    pytest.param("train", drop("train.txt", "psupply"), id="train-no-psupply"),
    pytest.param("ring", drop("ring_a0_on.txt", "v(trig)"), id="ring-no-v(trig)"),
    pytest.param("td_v1", lambda folder: [path.unlink() for path in folder.glob("tdv1_*.txt")], id="td_v1-no-files"),
    pytest.param("pulse", lambda folder: (folder / "stress_b31_on.raw").unlink(), id="pulse-no-stress-record"),
    pytest.param("pulse", lambda folder: (folder / "stress_a0_on.raw").write_text("Title: x\n"), id="pulse-stress-text"),
    pytest.param("rate", lambda folder: (folder / "rate_b31_5g.txt").unlink(), id="rate-missing-file"),
    pytest.param("rate", lambda folder: garble(folder / "rate_a0_1g.txt", "x1"), id="rate-text"),
    pytest.param("rate", lambda folder: edit(folder / "rate_a0_5g.txt", flat_trigger), id="rate-flat-trigger"),
    pytest.param("core", lambda folder: (folder / "core_b31_off.txt").unlink(), id="core-missing-file"),
    pytest.param("core", lambda folder: garble(folder / "core_a0_on.txt", "0.9.1", column=2), id="core-text"),
    pytest.param("core", drop("core_a0_on.txt", "i(vma)"), id="core-no-i(vma)"),
])
def test_broken(tmp_path, capsys, intact, bench, damage):
    shutil.copytree(intact(bench), tmp_path, dirs_exist_ok=True)
    damage(tmp_path)
    code, out, err = run(capsys, bench, tmp_path)
    assert code == 1
    assert err.startswith(f"figures: {bench}: ")
    values = [float(line.split(" = ")[1]) for line in out.splitlines() if not line.startswith("* ")]
    assert all(np.isfinite(value) and value != 0 for value in values)

