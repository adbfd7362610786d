# ============================================================================
# test_logic.py    runner of the control logic's Icarus benches
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bucvtc import logic

ROOT   = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"(?m)^(\w+) = (\d+)$")

HEADER = """\
module bucvtc_control #(
    parameter logic [5:0] TRIM_RESET = {trim},   // comment
    parameter int         CAL_WAIT   = {wait}
) (
"""


# ---- parameter defaults ------------------------------------------------------

def test_defaults_read_sized_and_plain_numbers():
    text = HEADER.format(trim="6'd48", wait="5")
    assert logic.rtl_defaults(text) == {"TRIM_RESET": 48, "CAL_WAIT": 5}


def test_defaults_read_every_radix():
    assert logic.rtl_default(HEADER.format(trim="6'b11_0000", wait="5"), "TRIM_RESET") == 48
    assert logic.rtl_default(HEADER.format(trim="6'h30", wait="5"), "TRIM_RESET") == 48
    assert logic.rtl_default(HEADER.format(trim="6'd7", wait="12"), "CAL_WAIT") == 12


def test_defaults_of_the_rtl():
    defaults = logic.rtl_defaults(logic.RTL.read_text())
    assert 0 <= defaults["TRIM_RESET"] <= 63
    assert defaults["CAL_WAIT"] >= 1


def test_missing_default_fails():
    with pytest.raises(logic.LogicError):
        logic.rtl_default(HEADER.format(trim="6'd48", wait="5"), "TRIM_WORD")
    with pytest.raises(logic.LogicError):
        logic.rtl_default("localparam int CAL_WAIT = 5;", "CAL_WAIT")


# ---- summary lines -----------------------------------------------------------

def test_bench_summary_known_answer():
    output = "failure at edge 12: search to 3\nchecks = 148643 failures = 2\n"
    assert logic.bench_summary(output) == (148643, 2)


def test_reset_summary_known_answer():
    output = "unknown output bits just after release\nsamples = 179 unknown_outputs = 14\n"
    assert logic.reset_summary(output) == (179, 14)


@pytest.mark.parametrize("output", [
    "",
    "checks done\n",
    "checks = 12 failures = two\n",
    "checks = 12\n",
    "checks = -3 failures = 0\n",
    "checks = 12 failures = 0 extra\n",
    "checks = 12 failures = 0\nchecks = 12 failures = 0\n",
    "failures = 0\n",
])
def test_garbled_or_missing_bench_summary_fails(output):
    with pytest.raises(logic.LogicError):
        logic.bench_summary(output)


@pytest.mark.parametrize("output", [
    "",
    "samples = 179\n",
    "samples = 179 unknown = 0\n",
    "samples = x unknown_outputs = 0\n",
])
def test_garbled_or_missing_reset_summary_fails(output):
    with pytest.raises(logic.LogicError):
        logic.reset_summary(output)


def test_zero_checks_fail():
    with pytest.raises(logic.LogicError):
        logic.bench_summary("checks = 0 failures = 0\n")
    with pytest.raises(logic.LogicError):
        logic.reset_summary("samples = 0 unknown_outputs = 0\n")


# ---- whole runner --------------------------------------------------------------

def run_logic(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "bucvtc.logic", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_clean_rtl_passes_every_check(tmp_path):
    done = run_logic(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {name: int(value) for name, value in FIGURE.findall(done.stdout)}
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] >= 3 * 64 * 64            # every start and target pair, each run
    assert figures["reset_samples"] > 100


def test_rtl_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "bucvtc_control.sv"
    broken.write_text(logic.RTL.read_text().replace("endmodule", ""))
    done = run_logic(tmp_path, "--rtl", str(broken))
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr
    assert not FIGURE.search(done.stdout)
