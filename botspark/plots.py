"""Small PNG plots of bench records for the datasheet and the README."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from botspark import measure  # noqa: E402
from botspark.figures import PULSE_SETTINGS, response_periods  # noqa: E402

LABELS = {"a0_on": "A0, OFF edge on", "b31_on": "B31, OFF edge on", "b31_off": "B31, OFF edge off"}


def pulse(folder, out, title):
    """Antenna current and far field of the last trigger of each pulse-bench setting."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for setting in PULSE_SETTINGS:
        record = measure.load_wrdata(folder / f"pulse_{setting}.txt")
        far = measure.load_wrdata(folder / f"ff_{setting}.txt")
        edge = response_periods(record)[0][-1]
        top.plot((record["time"] - edge) * 1e12, record["i(vma)"] * 1e3, label=LABELS[setting])
        bottom.plot((far["time"] - edge) * 1e12, far["v(vff)"], label=LABELS[setting])
    top.set_ylabel("antenna current (mA)")
    bottom.set_ylabel("far field (V, relative)")
    bottom.set_xlabel("time after the last trigger edge and the chain latency (ps)")
    bottom.set_xlim(0, 90)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(fontsize=8)
    top.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[0] != "pulse":
        print("usage: python3 -m botspark.plots pulse FOLDER OUT.png [TITLE]", file=sys.stderr)
        return 2
    title = argv[3] if len(argv) > 3 else f"schematic, {argv[1]}"
    pulse(Path(argv[1]), Path(argv[2]), title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
