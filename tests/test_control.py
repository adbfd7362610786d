# ============================================================================
# test_control.py    control logic in Icarus and through d_cosim
# ============================================================================

import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl" / "bucvtc_control.sv"
VVP   = ROOT / "build" / "rtl" / "bucvtc_control.vvp"
BENCH = ROOT / "benches" / "control_cosim.spice"
CHECK = ROOT / "tests" / "cases" / "control_cosim_check.sp"

IDLE   = 0x5555_5555    # odd taps invert, so they read 1 at rest
VDD    = 1.8            # supply of the check deck
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


# ---- helpers ---------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the control logic can't be checked")
    return path


def run(command, folder):
    done = subprocess.run([str(word) for word in command], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{Path(command[0]).name} failed with exit code {done.returncode}:\n"
                    f"{done.stdout[-3000:]}\n{done.stderr[-3000:]}")
    return done.stdout + done.stderr


def trim_reset():
    match = re.search(r"TRIM_RESET\s*=\s*6'([dbh])([0-9a-fA-F_]+)", RTL.read_text())
    if match is None:
        pytest.fail(f"no 6-bit TRIM_RESET default found in {RTL.name}")
    return int(match[2].replace("_", ""), {"d": 10, "b": 2, "h": 16}[match[1]])


def thermometer(position):
    """Raw T[32:1] with the edge past the first `position` taps."""
    return ((1 << position) - 1) ^ IDLE


def expected(raw):
    taps = raw ^ IDLE
    return min(bin(taps).count("1"), 31), taps >> 31


def high(volts):
    return volts > 0.9 * VDD


def low(volts):
    return volts < 0.1 * VDD


@pytest.fixture(scope="module")
def compiled():
    VVP.parent.mkdir(parents=True, exist_ok=True)
    run([tool("iverilog"), "-g2012", "-o", VVP, RTL], ROOT)
    return VVP


# ---- helper checks ---------------------------------------------------------

def test_reference_decode_reads_known_thermometers():
    assert expected(IDLE) == (0, 0)
    assert expected(thermometer(13)) == (13, 0)
    assert expected(thermometer(31)) == (31, 0)
    assert expected(thermometer(32)) == (31, 1)
    assert thermometer(1) == IDLE ^ 1          # tap 1 falls when the edge passes


# ---- Icarus sweep ----------------------------------------------------------

SWEEP_BENCH = """\
`timescale 1ns/1ps
module sweep;
    localparam int COUNT = {count};

    logic        clock   = 1'b0;
    logic        reset_n = 1'b0;
    logic [32:1] taps    = 32'h5555_5555;
    logic [32:1] patterns [COUNT];
    logic [4:0]  code;
    logic        over, cal, cal_done;
    logic [5:0]  trim;

    bucvtc_control dut (
        .CLK(clock), .RST_N(reset_n), .CAL_START(1'b0), .T(taps),
        .CODE(code), .OVER(over), .TRIM(trim), .CAL(cal), .CAL_DONE(cal_done)
    );

    always #5 clock = ~clock;

    initial begin
        $readmemh("patterns.hex", patterns);
        #12 $display("reset %b %b %b %b %b", code, over, trim, cal, cal_done);
        reset_n = 1'b1;
        for (int i = 0; i < COUNT; i++) begin
            taps = patterns[i];
            #1 $display("hold %b %b", code, over);
            @(posedge clock);
            #1 $display("code %h %b %b %b %b %b", taps, code, over, trim, cal, cal_done);
        end
        #2 reset_n = 1'b0;
        #1 $display("reset %b %b %b %b %b", code, over, trim, cal, cal_done);
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    generator = random.Random(1)
    patterns = [thermometer(position) for position in range(33)]
    patterns += [generator.getrandbits(32) for _ in range(16)]
    (folder / "patterns.hex").write_text("".join(f"{raw:08x}\n" for raw in patterns))
    (folder / "sweep.sv").write_text(SWEEP_BENCH.format(count=len(patterns)))
    run([tool("iverilog"), "-g2012", "-o", folder / "sweep.vvp", folder / "sweep.sv", RTL], folder)
    lines = run([tool("vvp"), "-n", "sweep.vvp"], folder).split("\n")
    return patterns, [line.split() for line in lines if line.split()[:1] in (["reset"], ["hold"], ["code"])]


def test_sweep_outputs_are_never_unknown(sweep):
    _, records = sweep
    unknown = [" ".join(record) for record in records if re.search(r"[xXzZ]", "".join(record[1:]))]
    assert not unknown, f"unknown outputs: {unknown[:5]}"


def test_sweep_reset_values(sweep):
    _, records = sweep
    resets = [record for record in records if record[0] == "reset"]
    assert len(resets) == 2
    for _, code, over, trim, cal, cal_done in resets:
        assert (int(code, 2), over, cal, cal_done) == (0, "0", "0", "0")
        assert int(trim, 2) == trim_reset()


def test_sweep_codes_match_the_ones_count(sweep):
    patterns, records = sweep
    codes = [record for record in records if record[0] == "code"]
    assert len(codes) == len(patterns)
    for raw, (_, taps, code, over, trim, cal, cal_done) in zip(patterns, codes):
        assert int(taps, 16) == raw
        assert (int(code, 2), int(over)) == expected(raw), f"T = {raw:08x}"
        assert int(trim, 2) == trim_reset() and cal == cal_done == "0"


def test_sweep_code_waits_for_the_next_edge(sweep):
    patterns, records = sweep
    holds = [record for record in records if record[0] == "hold"]
    before = [(0, 0)] + [expected(raw) for raw in patterns[:-1]]
    assert [(int(code, 2), int(over)) for _, code, over in holds] == before


# ---- ngspice co-simulation -------------------------------------------------

@pytest.fixture(scope="module")
def cosim(compiled, tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the check deck can't load the kit")
    folder = tmp_path_factory.mktemp("cosim")

    # ngspice lowers the case of a sim_args path, so the .vvp is linked here
    (folder / "bucvtc_control.vvp").symlink_to(compiled)
    bench, found = re.subn(r'(sim_args\s*=\s*\[\s*")\$ROOT/build/rtl/bucvtc_control\.vvp"',
                           r'\1./bucvtc_control.vvp"', BENCH.read_text())
    if found != 1:
        pytest.fail(f"{BENCH.name} names no $ROOT/build/rtl/bucvtc_control.vvp in sim_args")
    (folder / BENCH.name).write_text(bench)

    deck = CHECK.read_text().replace(f"$ROOT/benches/{BENCH.name}", str(folder / BENCH.name))
    if "$ROOT" in deck:
        pytest.fail(f"{CHECK.name} names a project file other than {BENCH.name}")
    (folder / CHECK.name).write_text(deck)

    output = run([tool("ngspice"), "-b", CHECK.name], folder)
    measures = {name: float(value) for name, value in
                re.findall(rf"(?m)^(\w+)\s+=\s+({NUMBER})\s*$", output)}
    asked = re.findall(r"(?m)^\.meas\s+tran\s+(\w+)", CHECK.read_text())
    missing = [name for name in asked if name not in measures]
    if missing:
        pytest.fail(f"ngspice gave no value for {missing}:\n{output[-3000:]}")
    return measures


def test_cosim_code_is_the_thermometer_one_edge_later(cosim):
    assert cosim["code_14ns"] == pytest.approx(0, abs=0.01)     # T is 13, no edge yet
    assert cosim["code_24ns"] == pytest.approx(13, abs=0.01)
    assert cosim["code_44ns"] == pytest.approx(16, abs=0.01)
    assert cosim["code_54ns"] == pytest.approx(0, abs=0.01)
    assert cosim["code_66ns"] == pytest.approx(16, abs=0.01)
    assert low(cosim["over_24ns"])


def test_cosim_full_line_reads_31_with_over(cosim):
    assert cosim["code_34ns"] == pytest.approx(31, abs=0.01)
    assert high(cosim["over_34ns"])
    assert cosim["code_64ns"] == pytest.approx(31, abs=0.01)   # 31 taps, no overflow
    assert low(cosim["over_64ns"])


def test_cosim_trim_holds_its_reset_value(cosim):
    assert cosim["trim_14ns"] == pytest.approx(trim_reset(), abs=0.01)
    assert cosim["trim_70ns"] == pytest.approx(trim_reset(), abs=0.01)
    assert low(cosim["cal_70ns"])
    assert low(cosim["cal_done_70ns"])


def test_cosim_reset_clears_the_code(cosim):
    assert cosim["code_11ns"] == pytest.approx(0, abs=0.01)
    assert cosim["code_70ns"] == pytest.approx(0, abs=0.01)    # reset at 67 ns, between edges
