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

VDD    = 1.8            # supply of the check deck
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
TAP    = 16             # the tap that the search reads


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


def default(name):
    match = re.search(rf"{name}\s*=\s*(?:6'([dbh]))?([0-9a-fA-F_]+)", RTL.read_text())
    if match is None:
        pytest.fail(f"no default of {name} found in {RTL.name}")
    return int(match[2].replace("_", ""), {"d": 10, "b": 2, "h": 16, None: 10}[match[1]])


def trim_reset():
    return default("TRIM_RESET")


def thermometer(position):
    """T[32:1] with the edge past the first `position` taps."""
    return (1 << position) - 1


def expected(raw):
    return min(bin(raw).count("1"), 31), raw >> 31


def searched_word(base, step):
    """Largest trim word whose tap 16 still reads 0, for a line edge at base + step x trim."""
    low = [trim for trim in range(64) if not base + step * trim > TAP - 0.5]
    return max(low) if low else 0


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
    assert expected(0) == (0, 0)
    assert expected(thermometer(13)) == (13, 0)
    assert expected(thermometer(31)) == (31, 0)
    assert expected(thermometer(32)) == (31, 1)
    assert thermometer(1) == 1


def test_reference_search_word():
    assert searched_word(9.6, 0.25) == 23          # 15.35 taps at 23, 15.6 at 24
    assert searched_word(20.0, 0.25) == 0
    assert searched_word(2.0, 0.1) == 63


# ---- Icarus sweep ----------------------------------------------------------

SWEEP_BENCH = """\
`timescale 1ns/1ps
module sweep;
    localparam int COUNT = {count};

    logic        clock   = 1'b0;
    logic        reset_n = 1'b0;
    logic [32:1] taps    = '0;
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


# ---- Icarus trim search ----------------------------------------------------

# The converter model gives each conversion the line edge of the trim word
# and the input that it starts with. A conversion that starts on a TRIM change,
# or within WAIT conversions of a CAL change, returns its taps inverted, so a
# search that reads it decides that bit the wrong way.
SEARCH_BENCH = """\
`timescale 1ns/1ps
module search;
    localparam int  WAIT = {wait};
    localparam real BASE = {base};
    localparam real STEP = {step};
    localparam real RAIL = {rail};

    logic        clock   = 1'b0;
    logic        reset_n = 1'b0;
    logic        start   = 1'b0;
    logic [32:1] taps    = '0;
    logic [4:0]  code;
    logic        over, cal, cal_done;
    logic [5:0]  trim;

    logic [5:0]  trim_before;
    logic        cal_before;
    logic [32:1] result;
    int          cal_age     = 1000;
    int          edge_number = 0;

    bucvtc_control #(.CAL_WAIT(WAIT)) dut (
        .CLK(clock), .RST_N(reset_n), .CAL_START(start), .T(taps),
        .CODE(code), .OVER(over), .TRIM(trim), .CAL(cal), .CAL_DONE(cal_done)
    );

    always #5 clock = ~clock;

    function automatic logic [32:1] line(real position);
        logic [32:1] word = '0;
        for (int k = 1; k <= 32; k++)
            word[k] = position > k - 0.5;
        return word;
    endfunction

    // converter model
    always @(posedge clock) begin
        #1;
        edge_number++;
        cal_age = (cal !== cal_before) ? 0 : cal_age + 1;
        result  = line(cal ? BASE + STEP * trim : RAIL);
        if (trim !== trim_before || cal_age < WAIT)
            result = ~result;
        trim_before = trim;
        cal_before  = cal;
        $display("edge %0d %b %b %b %b %b %b", edge_number, reset_n, start, trim, cal, cal_done, {{code, over}});
        #4 taps = result;
    end

    task automatic pulse_start(int after_edges);
        repeat (after_edges) @(posedge clock);
        #2 start = 1'b1;
        @(posedge clock);
        #2 start = 1'b0;
    endtask

    initial begin
        #1 trim_before = 'x;
        #11 reset_n = 1'b1;
        trim_before = trim;
        cal_before  = cal;

        // first search, with a second CAL_START while it runs
        pulse_start(3);
        pulse_start(6);
        repeat (2 * WAIT + 20) @(posedge clock);

        // a second search, CAL_START held high after it
        #2 start = 1'b1;
        repeat (2 * WAIT + 24) @(posedge clock);
        #2 start = 1'b0;

        // a third search, stopped halfway by a reset
        pulse_start(2);
        repeat (WAIT + 4) @(posedge clock);
        #2 reset_n = 1'b0;
        #4 $display("reset %b %b %b %b", trim, cal, cal_done, {{code, over}});
        @(posedge clock);
        #2 reset_n = 1'b1;
        repeat (4) @(posedge clock);
        #2 $finish;
    end
endmodule
"""


def search_run(folder, wait, base, step, rail):
    (folder / "search.sv").write_text(SEARCH_BENCH.format(wait=wait, base=base, step=step, rail=rail))
    run([tool("iverilog"), "-g2012", "-o", folder / "search.vvp", folder / "search.sv", RTL], folder)
    lines = run([tool("vvp"), "-n", "search.vvp"], folder).split("\n")
    edges, resets = [], []
    for line in lines:
        fields = line.split()
        if fields[:1] == ["edge"]:
            edges.append(fields[1:])
        elif fields[:1] == ["reset"]:
            resets.append(fields[1:])
    if not edges or not resets:
        pytest.fail("the search bench printed no edge or reset records:\n" + "\n".join(lines[-20:]))
    return edges, resets


def searches(edges):
    """(start edge, CAL fall edge, CAL_DONE edge, word at CAL_DONE) for every search."""
    found = []
    for index in range(1, len(edges)):
        number, _, _, trim, cal, done, _ = edges[index]
        _, _, _, _, cal_last, done_last, _ = edges[index - 1]
        if cal == "1" and cal_last == "0":
            found.append([int(number), None, None, None])
        if cal == "0" and cal_last == "1" and found:
            found[-1][1] = int(number)
        if done == "1" and done_last == "0" and found:
            found[-1][2] = int(number)
            found[-1][3] = int(trim, 2)
    return found


CASES = {
    "middle":     dict(wait=4, base=9.6, step=0.25, rail=2.0),
    "rail_high":  dict(wait=4, base=9.6, step=0.25, rail=30.0),
    "short_wait": dict(wait=1, base=7.3, step=0.31, rail=2.0),
    "long_wait":  dict(wait=7, base=11.0, step=0.4, rail=30.0),
    "low_end":    dict(wait=4, base=20.0, step=0.25, rail=2.0),
    "high_end":   dict(wait=4, base=2.0, step=0.1, rail=30.0),
}


@pytest.fixture(scope="module", params=sorted(CASES))
def search(request, tmp_path_factory):
    case = CASES[request.param]
    edges, resets = search_run(tmp_path_factory.mktemp(request.param), **case)
    return case, edges, resets


def test_search_finds_the_known_transition(search):
    case, edges, _ = search
    word = searched_word(case["base"], case["step"])
    done = [record for record in searches(edges) if record[2] is not None]
    assert len(done) == 2
    assert [record[3] for record in done] == [word, word]


def test_search_timing_follows_the_wait(search):
    case, edges, _ = search
    wait = case["wait"]
    for start, cal_fall, done, _ in searches(edges)[:2]:
        assert cal_fall - start == wait + 11           # six bits, two conversions each
        assert done - cal_fall == wait


def test_search_holds_the_word_after_done(search):
    _, edges, _ = search
    start, _, done, word = searches(edges)[0]
    following = [record for record in edges if done <= int(record[0]) < searches(edges)[1][0]]
    assert len(following) > 5
    assert all(int(record[3], 2) == word and record[4] == "0" and record[5] == "1"
               for record in following)


def test_search_ignores_cal_start_while_running(search):
    _, edges, _ = search
    starts = searches(edges)
    assert len(starts) == 3             # the pulse during the first search starts nothing
    assert starts[1][0] - starts[0][2] > 1


def test_search_reset_stops_it(search):
    _, edges, resets = search
    third = searches(edges)[2]
    assert third[2] is None
    trim, cal, done, _ = resets[0]
    assert (int(trim, 2), cal, done) == (trim_reset(), "0", "0")
    after = [record for record in edges if int(record[0]) > third[0] and record[1] == "1"]
    assert after and all(record[4] == "0" for record in after[-3:])


def test_search_outputs_are_never_unknown(search):
    _, edges, resets = search
    records = [record[3:] for record in edges[1:]] + resets
    unknown = [record for record in records if re.search(r"[xXzZ]", "".join(record))]
    assert not unknown, f"unknown outputs: {unknown[:3]}"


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
    assert cosim["trim_80ns"] == pytest.approx(trim_reset(), abs=0.01)
    assert low(cosim["cal_70ns"]) and low(cosim["cal_80ns"])
    assert low(cosim["cal_done_70ns"])


def test_cosim_reset_clears_the_code(cosim):
    assert cosim["code_11ns"] == pytest.approx(0, abs=0.01)
    assert cosim["code_70ns"] == pytest.approx(0, abs=0.01)    # reset at 67 ns, between edges


def test_cosim_search_ends_on_the_known_transition(cosim):
    wait = default("CAL_WAIT")
    start = 85e-9
    assert high(cosim["cal_90ns"])
    assert cosim["cal_rise"] == pytest.approx(start, abs=0.5e-9)
    assert cosim["cal_fall"] == pytest.approx(start + (wait + 11) * 10e-9, abs=0.5e-9)
    assert cosim["cal_done_rise"] == pytest.approx(start + (2 * wait + 11) * 10e-9, abs=0.5e-9)
    assert low(cosim["cal_done_290ns"]) and high(cosim["cal_done_305ns"])
    assert low(cosim["cal_305ns"])
    assert cosim["trim_305ns"] == pytest.approx(searched_word(9.6, 0.25), abs=0.01)
