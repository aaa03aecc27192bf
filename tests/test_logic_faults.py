# Logic bench against its planted faults

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def run_case(tmp_path, case, patch=None):
    # Copy the logic and its bench, plant the fault, then run one case over
    # one start phase a table
    copy = tmp_path / "copy"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    if patch is not None:
        print(f"applying {patch}")
        with open(FAULTS / patch) as handle:
            subprocess.run(["patch", "-s", "-p1"], cwd=copy, stdin=handle, check=True)
    image = copy / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", "tb", "-o", str(image), "tb/pll_ctrl_tb.sv",
                    "rtl/pll_ctrl.sv"], cwd=copy, check=True)
    print(f"running case {case}")
    result = subprocess.run(["vvp", "-n", str(image), "+phases=1", f"+case={case}"], cwd=copy, check=True,
                            capture_output=True, text=True)
    assert "bench complete" in result.stdout
    verdicts = re.findall(rf"^case {case}/\w+/\d+: (pass|fail) ", result.stdout, re.MULTILINE)
    assert len(verdicts) == 3, result.stdout[-2000:]
    return verdicts, result.stdout


def first_lines(patch):
    return (FAULTS / patch).read_text().splitlines()[0]


@pytest.mark.parametrize("case", ["crossing", "target_between_codes"])
def test_clean_logic_passes(tmp_path, case):
    verdicts, _ = run_case(tmp_path, case)
    assert verdicts == ["pass"] * 3


@pytest.mark.parametrize("patch, case", [
    ("logic_binary_crossing.patch", "crossing"),
    ("logic_one_synchroniser_stage.patch", "crossing"),
    ("logic_search_wrong_side.patch", "target_between_codes"),
])
def test_planted_fault_is_a_listed_miss(tmp_path, patch, case):
    assert first_lines(patch).startswith("Deliberate test bug:")
    verdicts, output = run_case(tmp_path, case, patch)
    assert "fail" in verdicts
    assert re.search(rf"^missed cases:.* {case}/", output, re.MULTILINE)

