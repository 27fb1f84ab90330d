import pytest

from botspark import stress
from botspark.measure import MeasureError

TOP_CELL = """* test top
.subckt botspark TRIG OFF_EN RANGE TD4 TD3 TD2 TD1 TD0 IBIAS ANT VCCA VCC VDD VSS
XB1 TRIG MID VDD VSS buffer
XQ ANT MID VSS VSS npn13G2 Nx=8
.ends botspark
"""
BUFFER_CELL = """* test buffer
.subckt buffer IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
+ ad=0.3p as=0.3p
XMP OUT IN
+ VDD VDD sg13_lv_pmos w=2u l=0.13u
XMH OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends buffer
"""


def cells(tmp_path, buffer=BUFFER_CELL):
    (tmp_path / "botspark.sp").write_text(TOP_CELL)
    (tmp_path / "buffer.sp").write_text(buffer)
    return stress.read_cells(tmp_path)


def test_devices_follow_the_hierarchy(tmp_path):
    devices = stress.stressed_devices(cells(tmp_path))
    # ports map to the nets of the level above, VSS to ground; hv devices are left out
    assert devices == [("device", "xdut.xb1.xmn", ["xdut.mid", "trig", "0", "0"]),
                       ("device", "xdut.xb1.xmp", ["xdut.mid", "trig", "vdd", "vdd"]),
                       ("hbt", "xdut.xq", ["ant", "xdut.mid", "0"])]


def test_include_round_trip(tmp_path):
    devices = stress.stressed_devices(cells(tmp_path))
    include = tmp_path / "stress.inc"
    include.write_text(stress.include_text(devices))
    assert stress.devices_in(include) == [(path, nets) for kind, path, nets in devices if kind == "device"]
    assert stress.devices_in(include, kind="hbt") == [("xdut.xq", ["ant", "xdut.mid", "0"])]
    saved = [line for line in include.read_text().splitlines() if line.startswith(".save")]
    assert saved == [".save v(ant)", ".save v(trig)", ".save v(vdd)", ".save v(xdut.mid)"]


def test_wrong_port_count_fails(tmp_path):
    with pytest.raises(MeasureError):
        stress.stressed_devices(cells(tmp_path, BUFFER_CELL.replace(".subckt buffer IN OUT VDD VSS",
                                                                    ".subckt buffer IN OUT VDD")))


def test_garbled_include_fails(tmp_path):
    include = tmp_path / "stress.inc"
    include.write_text("* header\n* kinds\n* device xdut.xm1 a b\n")
    with pytest.raises(MeasureError):
        stress.devices_in(include)
    include.write_text("* header\n* kinds\n* hbt xdut.xq c b e\n")
    with pytest.raises(MeasureError):
        stress.devices_in(include)
    with pytest.raises(MeasureError):
        stress.devices_in(tmp_path / "missing.inc")


def test_committed_include_matches_the_cells():
    assert stress.main(["--check"]) == 0
