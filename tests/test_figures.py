import shutil

import numpy as np
import pytest

from botspark import figures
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


def pulse_bench(folder, settings=SETTINGS, vce=VCE, edges=5, missing=()):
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
        for device, top in zip(DEVICES, vce[setting]):
            columns[f"vce_{device}"] = top * (0.8 + 0.2 * np.cos(2 * np.pi * t / PERIOD))
        write(folder / f"pulse_{setting}.txt", columns)

        t_on = starts[3] + ON_DELAY
        far = grid(t_on + 115 * PS, (t_on - 4 * PS, t_on + 12 * PS), start=t_on - 35 * PS)
        write(folder / f"ff_{setting}.txt", {"time": far, "v(vff)": far_field(far, t_on, fwhm)})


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


BENCHES = {"pulse": pulse_bench, "td": td_bench, "tdmsb": lambda folder: td_bench(folder, codes=(15, 16)),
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

@pytest.mark.parametrize("vce, largest, off, edges, missing, match", [
    (VCE, "q2", (25 * MA, 2.2 * PS), 5, (), 10.0),
    (VCE_REVERSED, "qr", (22.1 * MA, 2.1 * PS), 4, (("b31_off", 1),), 15.0),
])
def test_pulse(tmp_path, capsys, vce, largest, off, edges, missing, match):
    settings = dict(SETTINGS, b31_off=(*off, None, SETTINGS["b31_off"][3]))
    pulse_bench(tmp_path, settings, vce, edges, missing)
    blocks = measured(capsys, "pulse", tmp_path)
    assert list(blocks) == ["", *(f"setting {setting}" for setting in PULSE_SETTINGS), f"largest Vce in {largest}"]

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

    assert not blocks[""] and not blocks["setting a0_on"] and not blocks["setting b31_on"]
    devices = {f"vce_{device}_v": max(vce[setting][index] for setting in vce) for index, device in enumerate(DEVICES)}
    assert blocks["setting b31_off"] == pytest.approx(devices, abs=1e-9)
    assert blocks[f"largest Vce in {largest}"] == pytest.approx({"vce_max_v": 1.45, "mode_match_pct": match}, abs=0.2)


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
    for name in ("rise_ps", "fwhm_ps", "td_a0_on_ps"):
        assert f"* {name} not measured:" in block
    assert "vce_max_v = " in out


def test_ring_code_without_a_lobe_is_left_out(tmp_path, capsys):
    ring_bench(tmp_path, RING_BEST_FIRST)
    edit(tmp_path / "ff_a0_on.txt", lambda columns: columns.update({"v(vff)": -np.abs(columns["v(vff)"])}))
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


def no_vce(columns):
    for name in [name for name in columns if name.startswith("vce_")]:
        del columns[name]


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
    pytest.param("pulse", lambda folder: edit(folder / "pulse_a0_on.txt", no_vce), id="pulse-no-vce"),
    pytest.param("pulse", lambda folder: edit(folder / "pulse_a0_on.txt", one_edge), id="pulse-one-edge"),
    pytest.param("td", lambda folder: write(folder / "td_b16.txt", single(230 * PS)), id="td-no-off-edge"),
    pytest.param("tdmsb", lambda folder: edit(folder / "td_a16.txt", flat_trigger), id="tdmsb-flat-trigger"),
    pytest.param("ring", lambda folder: edit(folder / "ring_a10_off.txt", flat_trigger), id="ring-flat-trigger"),
    pytest.param("pulse", drop("pulse_a0_on.txt", "i(vma)"), id="pulse-no-i(vma)"),
    pytest.param("td", drop("td_a15.txt", "i(vms)"), id="td-no-i(vms)"),
    pytest.param("train", drop("train.txt", "psupply"), id="train-no-psupply"),
    pytest.param("ring", drop("ring_a0_on.txt", "v(trig)"), id="ring-no-v(trig)"),
    pytest.param("td_v1", lambda folder: [path.unlink() for path in folder.glob("tdv1_*.txt")], id="td_v1-no-files"),
])
def test_broken(tmp_path, capsys, intact, bench, damage):
    shutil.copytree(intact(bench), tmp_path, dirs_exist_ok=True)
    damage(tmp_path)
    code, out, err = run(capsys, bench, tmp_path)
    assert code == 1
    assert err.startswith(f"figures: {bench}: ")
    values = [float(line.split(" = ")[1]) for line in out.splitlines() if not line.startswith("* ")]
    assert all(np.isfinite(value) and value != 0 for value in values)

