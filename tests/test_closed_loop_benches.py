# Closed-loop bench scripts and their decks

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("loop", "model", "settle", "spur")


def tcl(script, tmp_path):
    """Run a Tcl snippet that sources the closed-loop library."""
    library = ROOT / "benches" / "lib" / "closed_loop.tcl"
    text = f"source {{{library}}}\npll::setup {{--corner typ --dir {{{tmp_path}}}}}\n{script}\n"
    result = subprocess.run(["tclsh"], input=text, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_each_bench_runs_its_own_script():
    config = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())
    commands = {bench["name"]: bench["command"] for bench in config["bench"]}
    for name in BENCHES:
        assert commands[name] == f"tclsh benches/{name}.tcl"
        text = (ROOT / "benches" / f"{name}.tcl").read_text()
        assert "closed_loop.tcl" in text
        assert not re.search(r"(?m)^\s*exit\b", text), f"{name}.tcl exits in the middle"


def test_search_deck_is_plain_ngspice(tmp_path):
    assert (ROOT / "build" / "cells").is_dir(), "run make cells first"
    deck = tcl("puts [pll::search_deck high 1]", tmp_path)
    deck = deck[deck.index("* bank search"):]
    assert deck.startswith("* bank search at the preset, high band")
    assert ".param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 vstart=0.6 vend=0.6" in deck
    assert "vbank4 bank4 0 {bit4*vdd}" in deck
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert "let target = 7500000000" in control
    assert "let next = 15" in control
    assert "alterparam bit4 = $&b4" in control
    assert control.count("tran 3.3p 5e-09") == 1
    assert deck.rstrip().endswith(".end")


def test_search_rule_chooses_the_nearer_code(tmp_path):
    assert (ROOT / "build" / "cells").is_dir(), "run make cells first"
    # Codes 17 and 16 bracket 7.5 GHz, and 16 lies nearer
    log = "\n".join([
        "code_15 = 7.56e9", "drift_15 = 1e-5", "code_18 = 7.46e9", "drift_18 = 1e-5",
        "code_17 = 7.487e9", "drift_17 = 1e-5", "code_16 = 7.504e9", "drift_16 = 1e-5",
        "bracketed = 1", "chosen = 16", "points = 4",
    ])
    script = f"""
proc sim::run {{name text}} {{ return {{{log}}} }}
puts [pll::search_code high 1]
"""
    output = tcl(script, tmp_path)
    code, frequency, step = output.strip().splitlines()[-1].split()
    assert int(code) == 16
    assert float(frequency) == pytest.approx(7.504e9)
    assert float(step) == pytest.approx(56e6)
