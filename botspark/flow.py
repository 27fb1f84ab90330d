"""Takes the trim search through the stock OpenROAD flow and prints its slacks and route violations."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "trim_search" / "config.mk"
SDC = ROOT / "flow" / "trim_search" / "constraint.sdc"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2

# one corner's Liberty at a time, parasitics from the flow's own extraction
TIMING_TCL = """\
read_db $::env(TRIM_ODB)
read_liberty $::env(TRIM_LIB)
set ::clock_tree_built 1
source $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TRIM_SPEF)
report_checks -path_delay min_max -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def worst_slacks(text):
    """(setup, hold) in ns from the 'worst slack max|min X' lines of one session."""
    slacks = {}
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one 'worst slack {side}' line, found {len(values)}")
        try:
            slacks[side] = float(values[0])
        except ValueError:
            raise FlowError(f"unreadable slack '{values[0]}'") from None
        if slacks[side] != slacks[side] or abs(slacks[side]) == float("inf"):
            raise FlowError(f"no constrained path: worst slack {side} {values[0]}")
    return slacks["max"], slacks["min"]


def worst(corners):
    """Worst setup and hold slack over the corners: {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def route_violations(text):
    """Routed DRC violations plus antenna-violating nets, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as err:
        raise FlowError(f"unreadable route metrics: {err}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics: {key} is {value!r}")
        total += value
    return total


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode} (log: {log})")
    return Path(log).read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def time_corners(results, flow_home, work, env):
    """Worst (setup, hold) slack of the routed design at each corner."""
    script = work / "timing.tcl"
    script.write_text(TIMING_TCL)
    corners = {}
    for corner, lib in CORNERS.items():
        files = {
            "TRIM_ODB": results / "6_final.odb",
            "TRIM_SPEF": results / "6_final.spef",
            "TRIM_SDC": SDC,
            "TRIM_LIB": flow_home / "platforms" / "ihp-sg13g2" / "lib" / lib,
        }
        for path in files.values():
            if not path.is_file():
                raise FlowError(f"{path} is missing")
        session = dict(env, **{name: str(path) for name, path in files.items()})
        text = run(["openroad", "-no_init", "-exit", str(script)], work / f"timing_{corner}.log", session)
        corners[corner] = worst_slacks(text)
        print(f"{corner}: setup {corners[corner][0]:.4f} ns, hold {corners[corner][1]:.4f} ns")
    return corners


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    try:
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no OpenROAD-flow-scripts Makefile in {flow_home}")
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        env = dict(os.environ, TMPDIR="/tmp")

        begin = time.monotonic()
        run(
            ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             "FLOW_VARIANT=base", f"NUM_CORES={CORES}", "finish"],
            work / "make.log", env,
        )
        minutes = (time.monotonic() - begin) / 60

        results = work / "results" / "ihp-sg13g2" / "trim_search" / "base"
        logs = work / "logs" / "ihp-sg13g2" / "trim_search" / "base"
        violations = route_violations(read(logs / "5_2_route.json"))

        corners = time_corners(results, flow_home, work, env)
        setup, hold = worst(corners)
    except (FlowError, OSError, ValueError) as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1

    print(f"the flow took {minutes:.1f} min on {CORES} cores")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
