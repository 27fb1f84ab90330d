#!/usr/bin/env python3
"""Figures of the driver and switch block runs, printed as 'name = number'.

Reads the wrdata records that benches/scheme/drive_block.sp leaves in $SIGNOFF_DIR
(or the folder given after the mode) and the driver and switch netlists for the
device terminals, so every npn13G2 Vce and every sg13_lv terminal pair is covered."""

import functools
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from botspark import measure  # noqa: E402
from botspark import stress as stress_devices  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "benches" / "scheme" / "cells"


def load(path):
    """wrdata record of a whole plot: 'time' may repeat, and currents are NAME#branch."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: no data")
    data = np.array(rows, dtype=float)
    record = {}
    for column, name in enumerate(header):
        name = name.lower()
        if name.endswith("#branch"):
            name = "i(" + name[: -len("#branch")] + ")"
        record.setdefault(name, data[:, column])
    return record


TOP = {
    "xdrv": ("onoff_driver", ["tp", "tn", "off_en", "v1", "nb", "drv", "drvh", "dref", "vccd", "vdd", "0"]),
    "xsw": ("cascode_switch", ["drv", "drvh", "dref", "nb", "ant", "vcca", "vddw", "0"]),
}


@functools.lru_cache(maxsize=None)
def _stressed(folder):
    """HBTs and sg13_lv devices of the driver and switch in folder, read once per folder."""
    cells = stress_devices.read_cells(folder)
    hbts, mos = [], []
    for instance, (cell, nets) in TOP.items():
        for kind, name, terminals in stress_devices.stressed_devices(cells, (instance, cell, nets)):
            (hbts if kind == "hbt" else mos).append((name, terminals))
    return hbts, mos


def stress(record):
    """Largest npn13G2 Vce and largest sg13_lv terminal-pair voltage, with their devices."""
    hbts, mos = _stressed(CELLS)
    vce = {name: float(np.max(wave)) for name, wave in measure.hbt_vce(record, hbts).items()}
    return measure.worst(vce, "max"), measure.terminal_voltage_max(record, mos)


def last_trigger(record):
    edges = measure.rising_edges(record["time"], record["tp"])
    return edges[-1], (edges[-1] - edges[-2]) if len(edges) > 1 else 1e-9


def switch_figures(record):
    """td, ON-edge 10-90%, peak switch and antenna current of the last trigger."""
    t, i_sw, i_ant = record["time"], record["i(vms)"], record["i(vma)"]
    edge, period = last_trigger(record)
    window_end = min(edge + min(0.5 * period, 60e-12), t[-1])
    figures = {}
    try:
        figures["td_ps"] = measure.td(t, i_sw, edge, window_end) * 1e12
    except measure.MeasureError:
        figures["td_ps"] = float("nan")
    try:
        figures["edge_ps"] = measure.rise(t, i_sw, edge, window_end) * 1e12
    except measure.MeasureError:
        figures["edge_ps"] = float("nan")
    figures["isw_peak_ma"] = measure.ipeak(t, i_sw, edge, window_end) * 1e3
    figures["iant_peak_ma"] = measure.ipeak(t, i_ant, edge, window_end) * 1e3
    try:
        figures["ant_rise_ps"] = measure.rise(t, i_ant, edge, window_end) * 1e12
    except measure.MeasureError:
        figures["ant_rise_ps"] = float("nan")
    return figures


def levels(record):
    """Steering levels over the last trigger period."""
    t = record["time"]
    edge, period = last_trigger(record)
    keep = (t >= edge - 0.2 * period) & (t <= t[-1])
    drv, drvh, dref = record["drv"][keep], record["drvh"][keep], record["dref"][keep]
    ei, ep, x = record["xsw.ei"][keep], record["xsw.ep"][keep], record["xsw.x"][keep]
    return {
        "drv_low_v": float(np.min(drv)), "drv_high_v": float(np.max(drv)),
        "drvh_high_v": float(np.max(drvh)), "dref_v": float(np.mean(dref)),
        "ce_min_v": float(min(np.min(ei), np.min(ep))), "ce_max_v": float(max(np.max(ei), np.max(ep))),
        "steer_vce_min_v": float(min(np.min(x - ei), np.min(x - ep))),
        "x_min_v": float(np.min(x)),
    }


def supplies(record):
    t = record["time"]
    edge, period = last_trigger(record)
    t0, t1 = t[-1] - period, t[-1]
    driver = measure.mean_power(t, record["i(vmd)"], t0, t1) * 1e3
    switch_vdd = measure.mean_power(t, record["i(vmw)"], t0, t1) * 1e3
    return {"driver_ma": driver, "switch_vdd_ma": switch_vdd,
            "driver_mw": driver * float(np.mean(record["vccd"]))}


def rest_level(record):
    """Coil node before the first trigger."""
    t = record["time"]
    return float(np.interp(t[0] + 0.5 * (measure.rising_edges(t, record["trig"])[0] - t[0]), t, record["xdrv.drvc"]))


def emit(name, value):
    if np.isfinite(value):
        print(f"{name} = {value:.4g}")


def block(folder):
    folder = Path(folder)
    sweep = sorted(folder.glob("sweep_*.txt"), key=lambda p: -float(p.stem.split("_")[1]))
    if not sweep:
        raise SystemExit(f"no sweep records in {folder}")
    table = []
    worst_vce, worst_mos = ("", 0.0), ("", 0.0)
    for path in sweep:
        drop = float(path.stem.split("_")[1])
        try:
            record = load(path)
            figures = switch_figures(record)
        except (KeyError, measure.MeasureError) as err:
            print(f"# {drop:.2f}  no record ({err})")
            continue
        figures.update(levels(record))
        (vce_dev, vce), (mos_dev, mos) = stress(record)
        figures["vce_max_v"], figures["mos_max_v"] = vce, mos
        if vce > worst_vce[1]:
            worst_vce = (vce_dev, vce)
        if mos > worst_mos[1]:
            worst_mos = (mos_dev, mos)
        figures["drop"] = drop
        figures["v1_v"] = float(np.mean(record["v1"]))
        figures["rest_v"] = rest_level(record)
        figures["vcc_v"] = float(record["vccs"][0])
        figures.update(supplies(record))
        table.append(figures)

    print("# drop  V1     V1-rest  td     edge   Isw    Iant  rise   DRVlo  DRVhi  DRVHhi DREF   CEmin  CEmax  VceSt  VceMax MOSmax")
    for f in table:
        print(f"# {f['drop']:.2f}  {f['v1_v']:.3f}  {f['v1_v'] - f['rest_v']:.3f}  {f['td_ps']:5.2f}  {f['edge_ps']:5.2f}"
              f"  {f['isw_peak_ma']:5.2f}  {f['iant_peak_ma']:5.2f} {f['ant_rise_ps']:5.2f}  {f['drv_low_v']:.3f}  {f['drv_high_v']:.3f}"
              f"  {f['drvh_high_v']:.3f}  {f['dref_v']:.3f}  {f['ce_min_v']:.3f}  {f['ce_max_v']:.3f}  {f['steer_vce_min_v']:.3f}"
              f"  {f['vce_max_v']:.3f}  {f['mos_max_v']:.3f}")
    print(f"# largest Vce {worst_vce[1]:.3f} V in {worst_vce[0]}, largest sg13_lv {worst_mos[1]:.3f} V in {worst_mos[0]}")

    # V1 for the range ends, from the monotonic part of td against V1
    v1 = np.array([f["v1_v"] for f in table])
    tds = np.array([f["td_ps"] for f in table])
    rest, vcc = table[0]["rest_v"], table[0]["vcc_v"]
    emit("rest_v", rest)
    emit("vcc_v", vcc)
    good = np.isfinite(tds)
    for target in (6.3, 7.0, 10.0, 13.0, 13.7):
        hit = [k for k in range(len(v1) - 1) if good[k] and good[k + 1]
               and (tds[k] - target) * (tds[k + 1] - target) <= 0]
        if hit:
            k = hit[0]
            level = np.interp(target, sorted([tds[k], tds[k + 1]]),
                              [v1[k], v1[k + 1]] if tds[k] < tds[k + 1] else [v1[k + 1], v1[k]])
            tag = f"{target:.1f}".replace(".", "p")
            emit(f"v1_td{tag}_v", level)
            emit(f"v1_td{tag}_below_vcc_v", vcc - level)
            emit(f"v1_td{tag}_above_rest_v", level - rest)
    emit("td_min_ps", float(np.nanmin(tds)))
    emit("td_max_ps", float(np.nanmax(tds)))
    emit("edge_max_ps", float(np.nanmax([f["edge_ps"] for f in table])))
    emit("isw_peak_min_ma", float(np.nanmin([f["isw_peak_ma"] for f in table])))
    emit("iant_peak_min_ma", float(np.nanmin([f["iant_peak_ma"] for f in table])))
    emit("ce_min_v", min(f["ce_min_v"] for f in table))
    emit("ce_max_v", max(f["ce_max_v"] for f in table))
    emit("steer_vce_min_v", min(f["steer_vce_min_v"] for f in table))
    emit("vce_max_v", worst_vce[1])
    emit("mos_max_v", worst_mos[1])
    emit("driver_ma", float(np.mean([f["driver_ma"] for f in table])))
    emit("switch_vdd_ma", float(np.mean([f["switch_vdd_ma"] for f in table])))

    for path in sorted(folder.glob("rate_*.txt")):
        drop = path.stem.split("_")[1]
        try:
            slow = switch_figures(load(path))["td_ps"]
        except (KeyError, measure.MeasureError) as err:
            print(f"# rate {drop}: no record ({err})")
            continue
        fast = next((f["td_ps"] for f in table if f"{f['drop']:.2f}" == f"{float(drop):.2f}"), float("nan"))
        tag = drop.replace(".", "p")
        emit(f"td_1g_drop{tag}_ps", slow)
        emit(f"td_rate_drop{tag}_ps", abs(slow - fast))

    held = folder / "held.txt"
    if held.exists():
        try:
            record = load(held)
            record["i(vms)"]
        except (KeyError, measure.MeasureError) as err:
            print(f"# held: no record ({err})")
            return
        t = record["time"]
        edge, period = last_trigger(record)
        on = (t > edge + 30e-12) & (t < edge + 60e-12)
        emit("i_on_ma", float(np.mean(record["i(vms)"][on])) * 1e3)
        figures = switch_figures(record)
        emit("held_iant_peak_ma", figures["iant_peak_ma"])
        emit("held_edge_ps", figures["edge_ps"])
        (vce_dev, vce), (mos_dev, mos) = stress(record)
        print(f"# held: largest Vce {vce:.3f} V in {vce_dev}, largest sg13_lv {mos:.3f} V in {mos_dev}")
        emit("held_vce_max_v", vce)
        emit("held_mos_max_v", mos)


def main(argv):
    if len(argv) < 2 or argv[1] != "block":
        raise SystemExit("usage: drive_runs.py block [folder]")
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    block(folder)


if __name__ == "__main__":
    main(sys.argv)
