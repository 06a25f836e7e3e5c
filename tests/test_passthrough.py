# =============================================================================
# test_passthrough.py  swept bench parameters default to the netlist's
# =============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SWEPT = ("sparam", "idle")
SUPPLY = ("sparam", "idle", "loop", "enable")
FIXED = ("function", "imbalance", "negres", "pcomp")


def joined(path):
    # SPICE continuation lines are folded into the line above
    text = path.read_text()
    return re.sub(r"\n\+", " ", text)


def top_defaults():
    text = joined(ROOT / "spice" / "krivane.spice")
    header = re.search(r"^\.subckt krivane .*$", text, re.M).group(0)
    return dict(re.findall(r"(\w+)=(\S+)", header))


def deck_params(text):
    return dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M))


def supply_inductance(text):
    return re.findall(r"^l\w*\s+vsup\s+\w+\s+(\S+)", text, re.M)


@pytest.mark.parametrize("bench", SWEPT)
def test_instance_defaults_match_the_top(bench):
    text = joined(ROOT / "benches" / f"{bench}.sp")
    params = deck_params(text)
    defaults = top_defaults()
    instances = [line for line in text.splitlines() if re.match(r"x\w+\s.*\bkrivane\b", line)]
    assert instances
    for line in instances:
        passed = dict(re.findall(r"(\w+)=\{(\w+)\}", line))
        assert set(passed) == {"lstrap", "lemit", "remit", "lfeed", "lscale", "fitted"}
        for name, param in passed.items():
            assert params[param] == defaults[name], (bench, name)


@pytest.mark.parametrize("bench", SUPPLY)
def test_supply_default_matches_the_other_benches(bench):
    text = joined(ROOT / "benches" / f"{bench}.sp")
    assert set(supply_inductance(text)) == {"{supply_l}"}
    fixed = set()
    for other in FIXED:
        fixed.update(supply_inductance(joined(ROOT / "benches" / f"{other}.sp")))
    assert fixed == {deck_params(text)["supply_l"]}
