import shutil

import numpy as np
import pytest

from botspark import logic, measure, model
from botspark.measure import MeasureError

PS = 1e-12
GHZ = 1e9


# DAC sweep

def sweep_record(path, v1_of_setting, settle=0.0):
    """A V1 sweep record: each setting's V1 reached at its hold's start, or moving by settle over the hold."""
    ends = model.hold_ends()
    starts = np.concatenate([[0.0], ends[:-1]])
    t = np.linspace(0, ends[-1], 64 * 300 + 1)
    setting = np.minimum(np.searchsorted(ends, t, side="right"), 63)
    into = t - starts[setting]
    v1 = np.array([v1_of_setting(s) for s in setting]) + settle * into / 1e-9
    lines = ["time v(xdut.v1) v(xdut.xdac.ref)"]
    lines += [f"{a:.9e} {b:.9e} 1.1" for a, b in zip(t, v1)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_holds_grow_with_the_pins_that_change():
    holds = np.diff(np.concatenate([[0.0], model.hold_ends()]))
    assert holds[1] == pytest.approx(3e-9)      # A0 to A1, one pin
    assert holds[16] == pytest.approx(7e-9)     # A15 to A16, five pins
    assert holds[32] == pytest.approx(8e-9)     # A31 to B0, all six


def test_v1_table_reads_each_setting_in_order(tmp_path):
    table = model.parse_v1_table(sweep_record(tmp_path / "v1.txt", lambda s: 1.0 + 0.001 * s))
    assert table.shape == (2, 32)
    assert table[0, 0] == pytest.approx(1.000, abs=1e-6)
    assert table[0, 31] == pytest.approx(1.031, abs=1e-6)
    assert table[1, 0] == pytest.approx(1.032, abs=1e-6)
    assert table[1, 31] == pytest.approx(1.063, abs=1e-6)


def test_v1_table_refuses_an_unsettled_or_short_sweep(tmp_path):
    with pytest.raises(MeasureError, match="still moves"):
        model.parse_v1_table(sweep_record(tmp_path / "moving.txt", lambda s: 1.0, settle=10e-3))
    path = sweep_record(tmp_path / "short.txt", lambda s: 1.0)
    path.write_text("\n".join(path.read_text().splitlines()[:5000]) + "\n")
    with pytest.raises(MeasureError, match="stops"):
        model.parse_v1_table(path)
    (tmp_path / "garbled.txt").write_text("time v(xdut.v1)\n0 1.2\n1e-9 abc\n")
    with pytest.raises(MeasureError):
        model.parse_v1_table(tmp_path / "garbled.txt")


def test_settings_step_range_and_code_bits():
    lines = model.settings_include(1.2).splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert set(sources) == {"VRNG", "VTD4", "VTD3", "VTD2", "VTD1", "VTD0"}

    def level(pin, setting):
        words = sources[pin].split("(")[1].rstrip(")").split()
        times, values = np.array(words[0::2], float), np.array(words[1::2], float)
        ends = model.hold_ends()
        return float(np.interp(ends[setting] - 0.5e-9, times, values))

    # B21 is range 1, code 10101
    assert [level(pin, 32 + 21) for pin in ("VRNG", "VTD4", "VTD3", "VTD2", "VTD1", "VTD0")] == [1.2, 1.2, 0, 1.2, 0, 1.2]
    # A6 is range 0, code 00110
    assert [level(pin, 6) for pin in ("VRNG", "VTD4", "VTD3", "VTD2", "VTD1", "VTD0")] == [0, 0, 0, 1.2, 1.2, 0]


def test_v1_points_span_every_code():
    table = np.vstack([np.linspace(1.30, 1.20, 32), np.linspace(1.25, 1.10, 32)])
    points = model.v1_points(table)
    assert points.size == model.V1_POINTS
    assert points[0] == pytest.approx(1.10 - model.V1_MARGIN) and points[-1] == pytest.approx(1.30 + model.V1_MARGIN)


# Spectra

def gaussian(sigma, step=0.1 * PS, span=400 * PS):
    t = np.arange(0, span, step)
    return t, np.exp(-0.5 * ((t - span / 2) / sigma) ** 2)


def test_spectrum_of_a_gaussian_has_its_known_area_and_width():
    sigma = 2 * PS
    t, v = gaussian(sigma)
    frequency, magnitude = model.spectrum(t, v)
    assert magnitude[0] == pytest.approx(sigma * np.sqrt(2 * np.pi), rel=1e-3)
    # |V(f)| = V(0) exp(-2 (pi f sigma)^2)
    f = 50 * GHZ
    assert np.interp(f, frequency, magnitude) == pytest.approx(magnitude[0] * np.exp(-2 * (np.pi * f * sigma) ** 2), rel=2e-3)


def test_bandwidth_of_a_gaussian_derivative():
    # V(f) ~ f exp(-2 (pi f sigma)^2): peak at 1/(2 pi sigma), -10 dB edges from the known shape
    sigma = 2 * PS
    t, v = gaussian(sigma)
    derivative = np.gradient(v, t)
    frequency, magnitude = model.spectrum(t, derivative)
    x = np.linspace(1e-3, 4, 400001)
    shape = x * np.exp(-0.5 * (x ** 2 - 1))
    inside = x[shape >= 10 ** -0.5]
    expected = (inside[-1] - inside[0]) / (2 * np.pi * sigma)
    assert model.bandwidth(frequency, magnitude) == pytest.approx(expected, rel=5e-3)
    # a factor of 2 in time halves it
    t2, v2 = gaussian(2 * sigma)
    assert model.bandwidth(*model.spectrum(t2, np.gradient(v2, t2))) == pytest.approx(expected / 2, rel=5e-3)


def test_bandwidth_refuses_a_band_that_reaches_the_end():
    frequency = np.linspace(0, 100 * GHZ, 101)
    with pytest.raises(MeasureError):
        model.bandwidth(frequency, np.ones(101))
    with pytest.raises(MeasureError):
        model.bandwidth(frequency, np.zeros(101))


def test_comb_lines_of_a_pulse_train():
    # a train of pulses of area A at rate f has lines of 2 f |V(k f)|
    sigma = 2 * PS
    t, v = gaussian(sigma, span=2000 * PS)
    lines, amplitude = model.comb_lines(t, v, 5 * GHZ, 10)
    assert lines[0] == pytest.approx(5 * GHZ) and lines[-1] == pytest.approx(50 * GHZ)
    area = sigma * np.sqrt(2 * np.pi)
    expected = 2 * 5 * GHZ * area * np.exp(-2 * (np.pi * lines * sigma) ** 2)
    assert amplitude == pytest.approx(expected, rel=5e-3)


# The model itself

def step_parameters(path, td_ps=9.0, i_on=20e-3, plateau=8e-3, v1=None, curve=None):
    """Ideal edges: a parameter file whose pulse is a clean ON step and a clean OFF step td later."""
    p = {
        "v1": np.full((2, 32), 1.2) if v1 is None else v1,
        "curve": curve or [(1.0, td_ps * PS), (1.4, td_ps * PS)],
        "latency_ps": 200.0, "release_latency_ps": 200.0, "lead_ps": 25.0, "step_ps": 0.1,
        "i_base": 0.0, "i_on": i_on, "i_plateau": plateau,
    }
    ramp = np.clip((np.arange(0, 100, 0.1) - 25.0) / 1.0 + 0.5, 0, 1)
    p["on"], p["off"], p["release"] = ramp, ramp, 1 - ramp
    model.write_parameters(path, p, "test", "a test")
    return path


def run_model(tmp_path, parameters, **settings):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    binary = model.compile_model(tmp_path)
    out = model.model_record(binary, parameters, tmp_path / "record.txt", 0, 5, **settings)
    return measure.load_wrdata(out)


def test_model_pulse_has_the_curve_td_and_heights(tmp_path):
    record = run_model(tmp_path, step_parameters(tmp_path / "step.params", td_ps=9.0))
    t, i = record["time"], record["i(vms)"]
    edge = measure.rising_edges(t, record["v(trig)"])[0]
    t_on = measure.on_edge(t, i, edge, edge + 400 * PS)
    assert t_on - edge == pytest.approx(200 * PS, abs=0.2 * PS)
    assert measure.td(t, i, edge, t_on + 25 * PS) == pytest.approx(9.0 * PS, abs=0.1 * PS)
    assert np.max(i) == pytest.approx(20e-3, rel=1e-3)
    assert np.interp(t_on + 20 * PS, t, i) == pytest.approx(8e-3, rel=1e-3)
    # released after the falling trigger edge and its latency
    assert np.interp(edge + 100 * PS + 210 * PS, t, i) == pytest.approx(0.0, abs=1e-6)


def test_model_without_off_edge_holds_the_on_current(tmp_path):
    record = run_model(tmp_path, step_parameters(tmp_path / "step.params"), offen=0)
    t, i = record["time"], record["i(vms)"]
    edge = measure.rising_edges(t, record["v(trig)"])[0]
    assert np.interp(edge + 200 * PS + 30 * PS, t, i) == pytest.approx(20e-3, rel=1e-3)


def test_model_loop_and_far_field_match_the_fixture_transfer_functions(tmp_path):
    record = run_model(tmp_path, step_parameters(tmp_path / "step.params"))
    t, i_switch, i_loop, v_far = record["time"], record["i(vms)"], record["i(vma)"], record["v(vff)"]

    # the same filters applied in the frequency domain
    step = t[1] - t[0]
    count = 8 * t.size
    f = np.fft.rfftfreq(count, step)
    s = 2j * np.pi * f
    w_loop, q_loop, inductance = 2 * np.pi * 103.0 * GHZ, 5.0, 77.3e-12
    loop = 1 / (s ** 2 / w_loop ** 2 + s / (q_loop * w_loop) + 1)
    w0, band = 2 * np.pi * 86.6 * GHZ, 2 * np.pi * 220 * GHZ
    bandpass = (band * s) ** 2 / ((s ** 2 + w0 ** 2) ** 2 + np.sqrt(2) * band * s * (s ** 2 + w0 ** 2) + (band * s) ** 2)
    spectrum = np.fft.rfft(i_switch, count)
    expected_loop = np.fft.irfft(spectrum * loop, count)[:t.size]
    expected_far = np.fft.irfft(spectrum * loop * s * inductance * bandpass, count)[:t.size]

    assert np.max(np.abs(i_loop - expected_loop)) < 0.01 * np.max(np.abs(expected_loop))
    assert np.max(np.abs(v_far - expected_far)) < 0.01 * np.max(np.abs(expected_far))
    # a swapped sign or a factor of 2 would be far outside that
    assert np.max(np.abs(v_far + expected_far)) > np.max(np.abs(expected_far))


def test_model_refuses_a_missing_or_garbled_parameter_file(tmp_path):
    with pytest.raises(model.ModelError):
        run_model(tmp_path, tmp_path / "missing.params")
    garbled = step_parameters(tmp_path / "garbled.params")
    garbled.write_text(garbled.read_text().replace("i_on ", "i_onn "))
    with pytest.raises(model.ModelError):
        run_model(tmp_path, garbled)
    short = step_parameters(tmp_path / "short.params")
    short.write_text("\n".join(line for line in short.read_text().splitlines() if not line.startswith("curve")) + "\n")
    with pytest.raises(model.ModelError):
        run_model(tmp_path, short)


def test_model_environment_measures_td_as_the_benches_do(tmp_path):
    # td falls from 12 to 8 ps along V1, and V1 falls with the code
    v1 = np.vstack([np.linspace(1.35, 1.05, 32), np.linspace(1.30, 1.10, 32)])
    parameters = step_parameters(tmp_path / "slope.params", v1=v1, curve=[(1.0, 12 * PS), (1.4, 8 * PS)])
    image = logic.compile_search("model", tmp_path)
    found = logic.search_run(image, "model", parameters, tmp_path)
    assert found["failures"] == 0 and found["misses"] == 0

    reference = {}
    for line in (tmp_path / "trim_search_tb_model_slope.log").read_text().splitlines():
        if line.startswith("reference "):
            _, which, code, value = line.split()
            reference[which, int(code)] = int(value) * 1e-15
    assert len(reference) == 64

    binary = model.compile_model(tmp_path)
    for which, rng, code in (("A", 0, 0), ("A", 0, 31), ("B", 1, 7)):
        record = measure.load_wrdata(model.model_record(binary, parameters, tmp_path / f"r{which}{code}.txt", rng, code))
        t, i = record["time"], record["i(vms)"]
        edge = measure.rising_edges(t, record["v(trig)"])[0]
        t_on = measure.on_edge(t, i, edge, edge + 400 * PS)
        assert reference[which, code] == pytest.approx(measure.td(t, i, edge, t_on + 25 * PS), abs=0.01 * PS)
    # the code order is kept: A0 is the shortest td of range A
    assert reference["A", 0] < reference["A", 31] - 2 * PS


# Datasheet tables

def test_datasheet_reads_every_code_and_refuses_a_gap(tmp_path):
    from botspark import datasheet
    for corner in datasheet.CORNERS:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"td_{prefix}{code}_ps = {10 + code / 10 + (3 if prefix == 'b' else 0):.2f}"
                 for prefix in "ab" for code in range(32)]
        (folder / "command.log").write_text("* a comment\n" + "\n".join(lines) + "\n")
    tables, stopped = datasheet.td_table(tmp_path)
    assert tables["tt"][0, 31] == pytest.approx(13.1)
    assert tables["ff_hot"][1, 0] == pytest.approx(13.0)
    assert not stopped
    (tmp_path / "model" / "ss_hot" / "command.log").write_text("model: the whole circuit gives no pulse\n")
    tables, stopped = datasheet.td_table(tmp_path)
    assert "ss_hot" not in tables and stopped == {"ss_hot": "the whole circuit gives no pulse"}
    (tmp_path / "model" / "ss_hot" / "command.log").write_text("\n")
    with pytest.raises(MeasureError, match="neither"):
        datasheet.td_table(tmp_path)
    (tmp_path / "model" / "ss_hot" / "command.log").write_text("model: the whole circuit gives no pulse\n")
    log = tmp_path / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("td_b7_ps", "td_b7x_ps"))
    with pytest.raises(MeasureError, match="td_b7_ps"):
        datasheet.td_table(tmp_path)
    log.write_text("td_a0_ps = 9.1.2\n")
    with pytest.raises(MeasureError, match="unreadable"):
        datasheet.td_table(tmp_path)


def test_failed_deck_lines_are_found_anywhere_in_a_log():
    assert model.FAILED_RUN.search(" Reference value :  4.63000e-10Error: &point.txt: no such variable.")
    assert model.FAILED_RUN.search("doAnalyses: TRAN:  Timestep too small; time = 2.8e-10")
    assert model.FAILED_RUN.search("ngspice.c: run simulation(s) aborted")
    assert not model.FAILED_RUN.search("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 2317")
