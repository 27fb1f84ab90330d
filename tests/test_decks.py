"""Checks on the benches that no simulation would catch by itself."""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUPPLY_NODE = re.compile(r"^vcca?s?$", re.IGNORECASE)


def bench_decks():
    config = tomllib.loads((ROOT / "signoff" / "botspark.toml").read_text())
    return [ROOT / bench["deck"] for bench in config["bench"] if "deck" in bench]


def deck_lines(path, seen=None):
    """Element lines of a deck and of the project files it includes."""
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = ROOT / words[1]
            if target.is_file():
                lines += deck_lines(target, seen)
        elif words and words[0].lower() == ".control":
            break
        else:
            lines.append(line)
    return lines


def fixed_hbt_supplies(lines):
    """Voltage sources whose DC value is a bare number in the HBT supply's range."""
    fixed = []
    for line in lines:
        words = line.replace("dc", "").replace("DC", "").split()
        if len(words) >= 4 and words[0][0] in "vV":
            try:
                value = float(words[3])
            except ValueError:
                continue
            if 1.5 <= value <= 2.5:
                fixed.append(line)
    return fixed


def test_every_deck_feeds_the_hbt_supply_from_vcc():
    decks = bench_decks()
    assert decks
    for deck in decks:
        lines = [line for line in deck_lines(deck) if line.strip() and not line.startswith("*")]
        if not any(SUPPLY_NODE.match(word) for line in lines for word in line.split()[1:]):
            continue
        assert any("{vcc" in line for line in lines), f"{deck.name}: nothing is fed from {{vcc}}"
        assert not fixed_hbt_supplies(lines), f"{deck.name}: fixed HBT supply {fixed_hbt_supplies(lines)}"


def test_a_fixed_vcc_is_caught():
    lines = ["VCC VCC 0 2.0", "VCCA VCCA 0 {vcc}", "VB B 0 DC 1.9 AC 0", "VDD VDD 0 1.2"]
    assert fixed_hbt_supplies(lines) == ["VCC VCC 0 2.0", "VB B 0 DC 1.9 AC 0"]


def test_stress_benches_record_every_device():
    # Vce and sg13_lv terminal voltages come from the raw records of the stress include's nets
    for deck in ("pulse.sp", "core.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert ".include benches/stress.inc" in text, deck
        assert "write stress_{$setting}.raw" in text, deck
