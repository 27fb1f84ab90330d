import numpy as np
import pytest

from botspark import measure as m
from botspark.measure import MeasureError

PS = 1e-12
MA = 1e-3


def grid(stop_ps, step_ps=0.01):
    return np.arange(0.0, stop_ps + step_ps / 2, step_ps) * PS


def gauss(t, center_ps, sigma_ps, height=1.0):
    return height * np.exp(-0.5 * ((t - center_ps * PS) / (sigma_ps * PS)) ** 2)


def corners(t, points):
    """Piecewise-linear signal through (ps, value) corners."""
    times, values = zip(*points)
    return np.interp(t, np.array(times) * PS, values)


# Waveform files

def test_load_wrdata_good(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time                   v(out)                 i(vant)\n"
                    " 0.000000000000000e+00  1.2e+00  -1.0e-03\n"
                    " 1.000000000000000e-12  1.1e+00   2.5e-02\n"
                    " 2.000000000000000e-12  1.0e+00   3.0e-02\n\n")
    data = m.load_wrdata(path)
    assert list(data) == ["time", "v(out)", "i(vant)"]
    assert np.allclose(data["time"], [0, 1e-12, 2e-12])
    assert np.allclose(data["i(vant)"], [-1e-3, 25e-3, 30e-3])


GARBLED = {
    "empty": "",
    "blank": "\n  \n",
    "no_time": "v(out) time\n0 1\n1 2\n",
    "no_header": "0 1\n1 2\n2 3\n",
    "short_row": "time v(out)\n0 1\n1\n2 3\n",
    "long_row": "time v(out)\n0 1\n1 2 3\n2 3\n",
    "not_number": "time v(out)\n0 1\n1 abc\n",
    "nan": "time v(out)\n0 1\n1 nan\n",
    "inf": "time v(out)\n0 1\n1 inf\n",
    "time_repeats": "time v(out)\n0 1\n1 2\n1 3\n",
    "time_falls": "time v(out)\n0 1\n2 2\n1 3\n",
    "one_row": "time v(out)\n0 1\n",
    "duplicate": "time v(out) v(out)\n0 1 1\n1 2 2\n",
    "missing": None,
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_load_wrdata_garbled(tmp_path, case):
    path = tmp_path / f"{case}.txt"
    if GARBLED[case] is not None:
        path.write_text(GARBLED[case])
    with pytest.raises(ValueError):
        m.load_wrdata(path)
    with pytest.raises(MeasureError):
        m.load_wrdata(path)


# Antenna current

def test_ipeak():
    t = grid(50)
    i = gauss(t, 20, 2, 30 * MA)
    assert m.ipeak(t, i, 0, 50 * PS) == pytest.approx(30 * MA, rel=1e-9)
    assert m.ipeak(t, i, 23.005 * PS, 40 * PS) == pytest.approx(gauss(23.005 * PS, 20, 2, 30 * MA), rel=1e-4)


def test_rise_ramp_on_pedestal():
    # The base is the level at the edge, not the dip that follows it.
    t = grid(40, 0.1)
    i = corners(t, [(5, 5 * MA), (7, 0), (10, 5 * MA), (20, 25 * MA), (30, 5 * MA)])
    assert m.rise(t, i, 5 * PS, 40 * PS) == pytest.approx(8 * PS, abs=1e-4 * PS)


def test_rise_second_order_step():
    zeta, omega = 0.4, 2 * np.pi * 50e9
    damped = omega * np.sqrt(1 - zeta**2)

    def step(t):
        x = np.clip(t - 5 * PS, 0, None)
        return 1 - np.exp(-zeta * omega * x) * (np.cos(damped * x) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * x))

    t = grid(100, 0.05)
    dense = 5 * PS + np.linspace(0, np.pi / damped, 200001)
    peak = 1 + np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    expected = np.diff(np.interp([0.1 * peak, 0.9 * peak], step(dense), dense))[0]
    assert m.rise(t, step(t), 5 * PS, 100 * PS) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("first, expected_ps", [(0.6, 0.8 * 4), (0.4, 0.8 * 10)])
def test_rise_picks_first_peak_of_half_height(first, expected_ps):
    t = grid(60, 0.1)
    i = corners(t, [(10, 0), (14, first), (18, 0), (30, 0), (40, 1.0), (50, 0)])
    assert m.rise(t, i, 5 * PS, 60 * PS) == pytest.approx(expected_ps * PS, abs=1e-4 * PS)


def test_current_errors():
    t = grid(50)
    i = gauss(t, 20, 2, 30 * MA)
    with pytest.raises(MeasureError):
        m.ipeak(t, i, 30 * PS, 30 * PS)
    with pytest.raises(MeasureError):
        m.ipeak(t, i, 40 * PS, 60 * PS)
    with pytest.raises(MeasureError):
        m.rise(t, i, 25 * PS, 50 * PS)
    with pytest.raises(MeasureError):
        m.rise(t, np.where(t > 30 * PS, np.nan, i), 5 * PS, 50 * PS)


# Far field

def test_main_lobe_either_sign():
    t = grid(60)
    # negative lobe first and larger
    v = gauss(t, 20, 1, -1.0) + gauss(t, 24, 1, 0.5)
    t_peak, v_peak = m.main_lobe(t, v, 15 * PS, 9.7 * PS)
    assert t_peak == pytest.approx(20 * PS, abs=0.02 * PS)
    assert v_peak == pytest.approx(-1.0, rel=1e-3)
    # the same lobes in the other order
    v = gauss(t, 20, 1, 0.5) + gauss(t, 24, 1, -1.0)
    t_peak, v_peak = m.main_lobe(t, v, 15 * PS, 9.7 * PS)
    assert t_peak == pytest.approx(24 * PS, abs=0.02 * PS)
    assert v_peak == pytest.approx(-1.0, rel=1e-3)
    # a positive lobe that is the larger still wins
    v = gauss(t, 20, 1, -0.5) + gauss(t, 24, 1, 1.0)
    assert m.main_lobe(t, v, 15 * PS, 9.7 * PS) == (pytest.approx(24 * PS, abs=0.02 * PS), pytest.approx(1.0, rel=1e-3))
    with pytest.raises(MeasureError):
        m.main_lobe(t, np.zeros(t.size), 15 * PS, 9.7 * PS)


def test_fwhm_gaussian():
    t = grid(60)
    v = gauss(t, 30, 1.5) + gauss(t, 20, 1, -0.9) + gauss(t, 10, 1, 0.7) + gauss(t, 45, 1, 0.7)
    expected = 2 * np.sqrt(2 * np.log(2)) * 1.5 * PS
    # The window starts after the left half-height point, which must still be found.
    # The side bumps also cross half height, farther from the peak.
    assert m.fwhm(t, v, 29.5 * PS, 9.7 * PS) == pytest.approx(expected, rel=2e-3)


def test_fwhm_negative_main_lobe():
    t = grid(60)
    # narrow negative lobe of 2 ps sigma beside a wider, smaller positive one, both orders
    expected = 2 * np.sqrt(2 * np.log(2)) * 2.0 * PS
    for negative, positive in ((25, 33), (33, 25)):
        v = gauss(t, negative, 2.0, -1.0) + gauss(t, positive, 3.0, 0.4)
        assert m.fwhm(t, v, 20 * PS, 20 * PS) == pytest.approx(expected, rel=0.05)
    # the positive lobe alone is wider, so a measure on the wrong lobe is caught
    assert 3.0 * 2 * np.sqrt(2 * np.log(2)) * PS > 1.4 * expected


def test_fwhm_errors():
    t = grid(60)
    with pytest.raises(MeasureError):
        m.fwhm(t, corners(t, [(0, 0), (30, 1), (60, 0.8)]), 25 * PS, 9.7 * PS)
    with pytest.raises(MeasureError):
        m.fwhm(t, np.full(t.size, np.nan), 25 * PS, 9.7 * PS)


def test_window_energy():
    t = grid(100)
    assert m.window_energy(t, np.full(t.size, 2.0), 10.005 * PS, 30.003 * PS) == pytest.approx(4 * 19.998 * PS)
    sine = 0.3 * np.sin(2 * np.pi * t / (10 * PS))
    assert m.window_energy(t, sine, 20 * PS, 60 * PS) == pytest.approx(0.09 / 2 * 40 * PS, rel=1e-4)
    with pytest.raises(MeasureError):
        m.window_energy(t, sine, 60 * PS, 20 * PS)
    with pytest.raises(MeasureError):
        m.window_energy(t, sine, 90 * PS, 120 * PS)


def ringing_record(edge_ps, amplitude, stop_ps=200):
    t = grid(stop_ps)
    peak = edge_ps + 5
    tail = amplitude * np.sin(2 * np.pi * (t - (peak + 5) * PS) / (10 * PS))
    return t, np.where(t >= (peak + 5) * PS, tail, gauss(t, peak, 1))


def test_ringing_db_orders():
    enabled = ringing_record(50, 0.01)
    disabled = ringing_record(100, 0.1)
    assert m.ringing_db(*enabled, *disabled, 50 * PS, 100 * PS, 9.7 * PS) == pytest.approx(20, abs=0.05)
    assert m.ringing_db(*disabled, *enabled, 100 * PS, 50 * PS, 9.7 * PS) == pytest.approx(-20, abs=0.05)
    with pytest.raises(MeasureError):
        m.ringing_db(*ringing_record(50, 0.0), *disabled, 50 * PS, 100 * PS, 9.7 * PS)


# Switch current

def test_td_two_step():
    t = grid(40)
    i = corners(t, [(5, 0), (6, 15 * MA), (15, 15 * MA), (16, 7.5 * MA)])
    assert m.td(t, i, 2 * PS, 30 * PS) == pytest.approx(10 * PS, abs=1e-3 * PS)
    with pytest.raises(MeasureError):
        m.td(t, corners(t, [(5, 0), (6, 15 * MA), (15, 15 * MA), (16, 14.5 * MA)]), 2 * PS, 30 * PS)
    with pytest.raises(MeasureError):
        m.td(t, np.zeros(t.size), 2 * PS, 30 * PS)
    with pytest.raises(MeasureError):
        m.td(t, np.where(t > 20 * PS, np.nan, i), 2 * PS, 30 * PS)


# Supplies and stress

def test_vce_max():
    low, high = np.array([0.2, 0.9, 0.4]), np.array([0.1, 1.4, 0.3])
    assert m.vce_max({"q1": high, "q2": low, "q3": low}) == ("q1", pytest.approx(1.4))
    assert m.vce_max({"q1": low, "q2": low, "q3": high}) == ("q3", pytest.approx(1.4))
    with pytest.raises(MeasureError):
        m.vce_max({})
    with pytest.raises(MeasureError):
        m.vce_max({"q1": np.array([0.2, np.nan])})


def test_mean_power():
    t = grid(100)
    p = corners(t, [(0, 0), (100, 10 * MA)])
    assert m.mean_power(t, p, 10.005 * PS, 60.003 * PS) == pytest.approx(3.5004 * MA, rel=1e-9)
    with pytest.raises(MeasureError):
        m.mean_power(t, p, 50 * PS, 50 * PS)


def test_worst_and_mode_match():
    for values in ({"a": 1.0, "b": 3.0}, {"b": 3.0, "a": 1.0}):
        assert m.worst(values, "max") == ("b", 3.0)
        assert m.worst(values, "min") == ("a", 1.0)
    for bad in ({}, {"a": float("nan")}):
        with pytest.raises(MeasureError):
            m.worst(bad, "max")
    with pytest.raises(MeasureError):
        m.worst({"a": 1.0}, "mean")

    assert m.mode_match(20 * MA, 4 * PS, 19 * MA, 4.4 * PS) == pytest.approx(10)
    assert m.mode_match(20 * MA, 4 * PS, 18 * MA, 4.2 * PS) == pytest.approx(10)
    with pytest.raises(MeasureError):
        m.mode_match(0.0, 4 * PS, 18 * MA, 4.2 * PS)


# Pulse trains

PERIOD = 200 * PS
EDGES = 20 * PS + PERIOD * np.arange(8)


def train(shape, delays):
    t = grid(20 + 8 * 200 + 10, 0.05)
    i = np.zeros(t.size)
    for edge, pulses in zip(EDGES, delays):
        for delay in pulses:
            i += shape(t - edge - delay * PS)
    return t, i


def on_time(changes=None):
    """Delays in ps of the pulses in each period, 30 ps unless changed."""
    return [(changes or {}).get(period, (30,)) for period in range(8)]


def clean(x):
    return gauss(x, 0, 2, 30 * MA)


def ringing(x):
    envelope = 40 * MA * np.exp(-x / (20 * PS)) * (0.75 + 0.25 * np.cos(2 * np.pi * x / (6 * PS)))
    return np.where(x >= 0, envelope, 0.0)


@pytest.mark.parametrize("shape, delays, expected", [
    (clean, on_time(), 8),
    (ringing, on_time(), 8),
    (clean, on_time({2: ()}), 7),
    (clean, on_time({4: (110,)}), 7),
    (clean, on_time({5: (75,)}), 8),
    (clean, on_time({1: (100,), 4: (100,), 6: (100,)}), 5),
    (clean, on_time({3: (30, 45)}), 7),
    (lambda x: 0.5 * clean(x), on_time(), 0),
])
def test_pulses_ok(shape, delays, expected):
    t, i = train(shape, delays)
    assert m.pulses_ok(t, i, EDGES, PERIOD) == expected


def test_pulses_ok_errors():
    t, i = train(clean, on_time())
    with pytest.raises(MeasureError):
        m.pulses_ok(t, i, EDGES + 100 * PS, PERIOD)
    with pytest.raises(MeasureError):
        m.pulses_ok(t, i, [], PERIOD)
    with pytest.raises(MeasureError):
        m.pulses_ok(t, np.where(t > 500 * PS, np.nan, i), EDGES, PERIOD)


# Release

def test_release_of_a_linear_fall():
    t = np.linspace(0, 100e-12, 2001)
    i = np.interp(t, [0, 40e-12, 65e-12, 100e-12], [7.5e-3, 7.5e-3, 0.0, 0.0])
    assert m.release(t, i, 10e-12, 100e-12) == pytest.approx(0.8 * 25e-12, abs=0.05e-12)


def test_release_of_a_faster_fall_is_shorter():
    t = np.linspace(0, 100e-12, 2001)
    slow = np.interp(t, [0, 40e-12, 80e-12, 100e-12], [7.5e-3, 7.5e-3, 0.0, 0.0])
    fast = np.interp(t, [0, 40e-12, 60e-12, 100e-12], [7.5e-3, 7.5e-3, 0.0, 0.0])
    assert m.release(t, slow, 0, 100e-12) == pytest.approx(2 * m.release(t, fast, 0, 100e-12), rel=1e-3)


def test_release_needs_a_fall():
    t = np.linspace(0, 100e-12, 2001)
    rising = np.interp(t, [0, 40e-12, 65e-12, 100e-12], [0.0, 0.0, 7.5e-3, 7.5e-3])
    with pytest.raises(MeasureError):
        m.release(t, rising, 50e-12, 100e-12)
    with pytest.raises(MeasureError):
        m.release(t, np.full(t.size, 7.5e-3), 0, 100e-12)


# Raw files and terminal voltages

def write_raw(path, columns, flags="real", points=None, cut=0):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    body = data.tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_load_raw(tmp_path):
    t = np.array([0.0, 1e-12, 2e-12])
    write_raw(tmp_path / "a.raw", {"time": t, "v(x)": [0.1, 0.5, 0.2], "v(xdut.y)": [1.0, 1.2, 1.4]})
    data = m.load_raw(tmp_path / "a.raw")
    assert list(data) == ["time", "v(x)", "v(xdut.y)"]
    assert np.allclose(data["v(xdut.y)"], [1.0, 1.2, 1.4])
    assert np.allclose(data["time"], t)


@pytest.mark.parametrize("damage", ["complex", "points", "cut", "nan", "missing", "text"])
def test_load_raw_broken(tmp_path, damage):
    path = tmp_path / "b.raw"
    columns = {"time": [0.0, 1e-12, 2e-12], "v(x)": [0.1, 0.5, 0.2]}
    if damage == "complex":
        write_raw(path, columns, flags="complex")
    elif damage == "points":
        write_raw(path, columns, points=4)
    elif damage == "cut":
        write_raw(path, columns, cut=8)
    elif damage == "nan":
        write_raw(path, {"time": [0.0, 1e-12, 2e-12], "v(x)": [0.1, np.nan, 0.2]})
    elif damage == "text":
        path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        m.load_raw(path)


def test_terminal_voltage_max():
    nodes = {"d": np.array([1.0, 1.6, 1.2]), "g": np.array([0.0, 0.2, 1.2]), "s": np.array([0.2, 0.1, 0.0]),
             "x": np.array([0.5, 0.7, 0.9])}
    # m1 sees 1.6 V from drain to ground, m2 at most 0.9 V from x to ground
    first = [("m1", ["d", "g", "s", "0"]), ("m2", ["x", "x", "0", "0"])]
    assert m.terminal_voltage_max(nodes, first) == ("m1", pytest.approx(1.6))
    assert m.terminal_voltage_max(nodes, first[::-1]) == ("m1", pytest.approx(1.6))
    # without a ground terminal the largest pair is drain to source, 1.5 V at the second point
    assert m.terminal_voltage_max(nodes, [("m3", ["d", "g", "s", "s"])]) == ("m3", pytest.approx(1.5))
    with pytest.raises(MeasureError):
        m.terminal_voltage_max(nodes, [("m4", ["d", "nowhere", "s", "0"])])
    with pytest.raises(MeasureError):
        m.terminal_voltage_max(nodes, [])


def test_hbt_vce():
    nodes = {"c": np.array([1.2, 1.9, 1.5]), "e": np.array([0.3, 0.5, 0.9]), "b": np.array([1.0, 1.1, 1.2])}
    vces = m.hbt_vce(nodes, [("q1", ["c", "b", "e"]), ("q2", ["c", "b", "0"]), ("q3", ["b", "c", "e"])])
    assert np.allclose(vces["q1"], [0.9, 1.4, 0.6])
    assert np.allclose(vces["q2"], [1.2, 1.9, 1.5])
    # a third device with its collector on node b
    assert np.allclose(vces["q3"], [0.7, 0.6, 0.3])
    with pytest.raises(MeasureError):
        m.hbt_vce(nodes, [("q4", ["c", "b", "missing"])])
    with pytest.raises(MeasureError):
        m.hbt_vce(nodes, [("q5", ["0", "b", "0"])])
    with pytest.raises(MeasureError):
        m.hbt_vce(nodes, [])


def test_trigger_edges_of_both_senses():
    steps = np.arange(1000)
    t = steps * 1e-12
    v = np.where((steps % 200) < 100, 1.2, 0.0)
    v[0] = 0.0
    rising = m.rising_edges(t, v)
    falling = m.falling_edges(t, v)
    assert rising[0] == pytest.approx(0.5e-12, abs=0.01e-12)
    assert falling[0] == pytest.approx(99.5e-12, abs=0.01e-12)
    assert rising.size == 5 and falling.size == 5
    with pytest.raises(MeasureError, match="flat"):
        m.falling_edges(t, np.zeros_like(t))
