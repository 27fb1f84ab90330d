import numpy as np
import pytest

from botspark import drive_runs

PS = 1e-12
MA = 1e-3


def step(t, at, height):
    return 0.5 * height * (1 + np.tanh((t - at) / PS))


def record(td=10 * PS, peak=22 * MA):
    t = np.arange(0, 600 * PS, 0.2 * PS)
    edges = (100 * PS, 300 * PS)
    trigger = sum(step(t, edge, 1.2) - step(t, edge + 100 * PS, 1.2) for edge in edges)
    on = edges[1] + 20 * PS
    switch = sum(step(t, edge + 20 * PS, 15 * MA) for edge in edges) - step(t, edges[0] + 60 * PS, 15 * MA)
    switch = switch - step(t, on + td, 7.5 * MA)
    antenna = peak * np.exp(-0.5 * ((t - on - 4 * PS) / (2 * PS)) ** 2)
    return {"time": t, "tp": trigger, "i(vms)": switch, "i(vma)": antenna}


def test_load_names_branches(tmp_path):
    path = tmp_path / "sweep_0.30.txt"
    path.write_text("time v(tp) vms#branch\n0 0.0 1e-3\n1e-12 0.5 2e-3\n1e-12 0.6 2e-3\n")
    data = drive_runs.load(path)
    assert set(data) == {"time", "v(tp)", "i(vms)"}
    assert np.allclose(data["i(vms)"], [1e-3, 2e-3, 2e-3])
    path.write_text("time v(tp)\n")
    with pytest.raises(Exception):
        drive_runs.load(path)


@pytest.mark.parametrize("td, peak", [(10 * PS, 22 * MA), (7 * PS, 18 * MA)])
def test_switch_figures_take_the_last_trigger(td, peak):
    figures = drive_runs.switch_figures(record(td, peak))
    assert figures["td_ps"] == pytest.approx(td / PS, abs=0.05)
    assert figures["iant_peak_ma"] == pytest.approx(peak / MA, rel=1e-3)
    assert figures["isw_peak_ma"] == pytest.approx(15, rel=1e-2)
    # the ON edge is one tanh step of width 1 ps
    assert figures["edge_ps"] == pytest.approx(2 * np.arctanh(0.8), abs=0.05)


DRIVER = """.subckt onoff_driver TP TN OFF_EN V1 NB DRV DRVH DREF VCC VDD VSS
XQ3 C3 TP E3 VSS npn13G2 Nx=2
XM1 E3 NB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends onoff_driver
"""
SWITCH = """.subckt cascode_switch DRV DRVH DREF NB ANT VCCA VDD VSS
XQ2 ANT DREF X VSS npn13G2 Nx=8
XMB X NB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends cascode_switch
"""


@pytest.mark.parametrize("collector, emitter, drain, largest, stressed", [
    (1.4, 1.2, 0.9, ("xsw.xq2", 1.1), ("xdrv.xm1", 1.2)),
    (1.5, 0.1, 1.45, ("xdrv.xq3", 1.4), ("xsw.xmb", 1.45)),
])
def test_stress_finds_the_worst_device(tmp_path, monkeypatch, collector, emitter, drain, largest, stressed):
    (tmp_path / "onoff_driver.sp").write_text(DRIVER)
    (tmp_path / "cascode_switch.sp").write_text(SWITCH)
    monkeypatch.setattr(drive_runs, "CELLS", tmp_path)
    t = np.linspace(0, 1e-9, 11)
    flat = np.ones_like(t)
    nets = {"time": t, "tp": 0.9 * flat, "xdrv.c3": collector * flat, "xdrv.e3": emitter * flat,
            "nb": 0.6 * flat, "ant": 2.0 * flat, "dref": 1.3 * flat, "xsw.x": drain * flat}
    # Q3 sees C3 over E3 and Q2 sees ANT over X; M1 and MB see their drains against ground
    (vce_device, vce), (mos_device, mos) = drive_runs.stress(nets)
    assert (vce_device, vce) == (largest[0], pytest.approx(largest[1]))
    assert (mos_device, mos) == (stressed[0], pytest.approx(stressed[1]))


def test_block_without_records_fails(tmp_path):
    with pytest.raises(SystemExit):
        drive_runs.block(tmp_path)


def test_supply_currents_are_drawn_currents():
    # VMD runs from VCC to the driver's supply, so the current the driver draws is positive
    rec = record()
    rec["i(vmd)"] = np.full(rec["time"].size, 16 * MA)
    rec["i(vmw)"] = np.full(rec["time"].size, 9 * MA)
    rec["vccd"] = np.full(rec["time"].size, 2.0)
    figures = drive_runs.supplies(rec)
    assert figures["driver_ma"] == pytest.approx(16)
    assert figures["switch_vdd_ma"] == pytest.approx(9)
    assert figures["driver_mw"] == pytest.approx(32)
