# ============================================================================
# test_blocks.py    block decks and their figures for the model
# ============================================================================

import math
import pathlib

import numpy as np
import pytest

from bucvtc import blocks, converter, model

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD  = 1.8


def log(values):
    return "\n".join(f"{name} = {value:.9e}" for name, value in values.items()) + "\n"


# ---- decks --------------------------------------------------------------------

@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} A B\n.ends\n" for name in
                               ("divider", "vtc_core", "tdc", "tdc_stage_n", "tdc_stage_p", "tdc_tap_inv",
                                "tdc_d_load", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__buf_1")))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


def includes(text):
    return [line.split(None, 1)[1] for line in text.splitlines() if line.lower().startswith(".include")]


def test_tdc_deck_takes_the_corner_and_drops_its_own_cells(inputs, tmp_path):
    text = blocks.deck(inputs, "tdc_thresholds", tmp_path / "tdc")
    assert text.splitlines()[0].startswith("tdc thresholds bench")
    listed = includes(text)
    assert listed[:2] == [f'"{inputs["SIGNOFF_HEADER"]}"', f'"{inputs["SIGNOFF_NETLIST"]}"']
    assert not any("tdc.spice" in line or "sky130_fd_sc_hd.spice" in line for line in listed)
    kit = (tmp_path / "tdc" / "kit_cells.spice").read_text()
    assert ".subckt sky130_fd_sc_hd__buf_4 " in kit and ".subckt sky130_fd_sc_hd__buf_2 " in kit
    assert "sky130_fd_sc_hd__dfxtp_1 " not in kit


def test_noise_deck_includes_the_core_cells_and_its_own_stage(inputs, tmp_path):
    run, text = blocks.jobs(inputs, tmp_path, ["noise"])[0]
    listed = includes(text)
    assert f'"{ROOT / "cells/starved_fall.spice"}"' in listed
    assert f'"{ROOT / "cells/rise_path.spice"}"' in listed
    assert "trise_stage.spice" in listed
    stage = (run / "trise_stage.spice").read_text()
    assert stage.startswith(".subckt trise_stage DL CKV V2 VPS VDD VSS")
    for device in ("XNB1", "XPB1", "XPB2A", "XPB2B", "XPB3D", "XNB4", "XCL"):
        assert f"\n{device} " in stage
    assert "XNS1A" not in stage and "XSA0" not in stage


def test_deck_word_is_the_logic_reset_word():
    assert blocks.deck_word((ROOT / "benches/vtc.sp").read_text()) == converter.trim_reset()
    with pytest.raises(ValueError):
        blocks.deck_word("RT5 hi trim5 1k\nRT4 lo trim4 1k\n")


def test_unsampled_stages_of_the_line():
    text = (ROOT / "cells/tdc_line.spice").read_text()
    assert blocks.unsampled_stages(text) == 16
    with pytest.raises(ValueError):
        blocks.unsampled_stages(".subckt tdc_line A\nXS1 A B tdc_stage_n\n.ends\n")
    with pytest.raises(ValueError):
        blocks.unsampled_stages(".subckt divider A\n.ends\n")


# ---- vtc edges --------------------------------------------------------------------

EDGES_DECK = (ROOT / "benches/vtc_edges.sp").read_text()


def edge_values(drop=None, first_v2=False):
    """V1 falls 2 ns less 2 ns a volt after CKV, V2 rises 2.2 ns plus 3 ns a volt."""
    values = {}
    for k, rail in blocks.edge_points(EDGES_DECK):
        edge = 10e-9 * k + 1.1e-9
        fall = 2.0e-9 - 2e-9 * (rail - 1.5)
        rise = 2.2e-9 + 3e-9 * (rail - 1.5)
        if first_v2 and rail == 1.50:
            rise = fall - 0.1e-9
        values.update({f"ckv{k}": edge, f"ckvf{k}": edge + 7.5e-9, f"v1f{k}": edge + fall,
                       f"v2r{k}": edge + rise,
                       f"pwr{k}": edge + (rise + 0.05e-9 if first_v2 and rail == 1.50 else fall + 0.6e-9),
                       f"pwf{k}": edge + (fall + 0.6e-9 if first_v2 and rail == 1.50 else rise + 0.6e-9),
                       f"v2d{k}": edge + rise + 0.15e-9})
    if drop:
        del values[drop]
    return values


def test_the_edges_deck_labels_its_rail_points():
    points = blocks.edge_points(EDGES_DECK)
    assert [k for k, _ in points] == list(range(1, 12))
    assert [rail for _, rail in points] == pytest.approx(1.50 + 0.05 * np.arange(11))
    assert blocks.deck_word(EDGES_DECK) == converter.trim_reset()
    with pytest.raises(ValueError, match="rail points"):
        blocks.edge_points("* conversion 1, rail 1.500 V\n")


def test_edges_of_a_known_run():
    found = blocks.edges(log(edge_values()), EDGES_DECK)
    assert found.rails[0] == pytest.approx(1.50) and found.rails[-1] == pytest.approx(2.00)
    assert found.fall[0] == pytest.approx(2.0e-9)
    assert found.rise[-1] == pytest.approx(3.7e-9)
    assert found.sample_lag == pytest.approx(np.full(11, 0.15e-9))
    assert found.launch_lag == pytest.approx(np.full(11, 0.6e-9))
    assert found.word == 48
    # PW at the TDC inputs: rise + 0.15 ns - fall - 0.6 ns
    assert found.sample(1.75) - found.launch(1.75) == pytest.approx(2.95e-9 + 0.15e-9 - 1.5e-9 - 0.6e-9)


def test_a_point_where_v2_rises_first_gives_no_launch_lag():
    found = blocks.edges(log(edge_values(first_v2=True)), EDGES_DECK)
    assert found.launch_rails.size == 10
    assert found.launch_rails[0] == pytest.approx(1.55)
    assert found.sample(1.50) - found.launch(1.50) < 0


def test_a_pulse_too_narrow_for_pwm_gives_no_launch_lag():
    # V2 rises 28 ps after V1, and the PWM measures caught the next conversion
    values = edge_values()
    values["v2r1"] = values["v1f1"] + 28e-12
    values["v2d1"] = values["v2r1"] + 0.15e-9
    values["pwr1"] = values["ckv1"] + 11.8e-9
    values["pwf1"] = values["ckv1"] + 13.4e-9
    found = blocks.edges(log(values), EDGES_DECK)
    assert found.launch_rails[0] == pytest.approx(1.55)
    assert found.sample(1.50) - found.launch(1.50) == pytest.approx(28e-12 + 0.15e-9 - 0.6e-9)


def test_v2d_before_v2_fails():
    values = edge_values()
    values["v2d6"] = values["v2r6"] - 10e-12
    with pytest.raises(ValueError, match="V2D"):
        blocks.edges(log(values), EDGES_DECK)


def test_an_edge_outside_the_ckv_window_fails():
    values = edge_values()
    values["v1f3"] = values["ckvf3"] + 1e-9
    with pytest.raises(ValueError, match="CKV window"):
        blocks.edges(log(values), EDGES_DECK)


@pytest.mark.parametrize("drop", ["v2d5", "v1f3", "pwr11", "ckvf1"])
def test_a_missing_edge_figure_fails(drop):
    with pytest.raises(ValueError, match="missing"):
        blocks.edges(log(edge_values(drop)), EDGES_DECK)


def test_a_garbled_edge_figure_fails():
    text = log(edge_values()).replace("v2d4 = ", "v2d4 = failed ")
    with pytest.raises(ValueError):
        blocks.edges(text, EDGES_DECK)


# ---- divider and trim -------------------------------------------------------------------

def divider_values(cal_extra=0.0):
    """VNS at 0.9 and VPS at 0.36 of the string top; CAL adds cal_extra volts to both."""
    values = {}
    for rail in (1.50, 2.00):
        values[f"sense_vns_{int(rail * 100)}"] = 0.9 * rail
        values[f"sense_vps_{int(rail * 100)}"] = 0.36 * rail
    values["cal_vns_175"] = 0.9 * 1.75 + cal_extra
    values["cal_vps_175"] = 0.36 * 1.75 + cal_extra
    return values


def test_divider_of_a_known_taps_run():
    found = blocks.divider(log(divider_values(cal_extra=0.009)))
    assert found.sense_rails.tolist() == [1.50, 2.00]
    assert found.ratio("vns") == pytest.approx(0.9)
    assert found.ratio("vps") == pytest.approx(0.36)
    assert found.cal_reference == pytest.approx(1.75)
    assert found.sense_rail("vns", 1.75) == pytest.approx(1.76)
    assert found.sense_rail("vps", 1.75) == pytest.approx(1.775)


def test_divider_names_match_the_deck():
    deck = (ROOT / "benches/divider_taps.sp").read_text()
    printed = " ".join(line for line in deck.splitlines() if line.startswith("print "))
    for name in divider_values():
        assert name in printed.split()


@pytest.mark.parametrize("drop", ["sense_vps_200", "cal_vns_175"])
def test_a_missing_divider_read_fails(drop):
    values = divider_values()
    del values[drop]
    with pytest.raises(ValueError, match="missing"):
        blocks.divider(log(values))


def test_a_divider_tap_that_falls_with_the_rail_fails():
    values = divider_values()
    values["sense_vns_200"] = 1.2
    with pytest.raises(ValueError, match="VNS"):
        blocks.divider(log(values))


def trim_values(words=(0, 16, 32, 48, 63), step=8e-12):
    values = {}
    for k, word in enumerate(words, start=1):
        values[f"pwr{k}"] = 10e-9 * k + 1.5e-9
        values[f"v2d{k}"] = values[f"pwr{k}"] + 1e-9 + step * word
        for bit in range(6):
            values[f"w{k}b{bit}"] = VDD if word >> bit & 1 else 0.0
    return values


def test_trim_step_of_a_known_run():
    found = blocks.trim(log(trim_values()), VDD)
    assert found.words.tolist() == [0, 16, 32, 48, 63]
    assert found.step == pytest.approx(8e-12)
    assert blocks.trim(log(trim_values(step=-8e-12)), VDD).step == pytest.approx(-8e-12)


def test_a_trim_bit_between_levels_fails():
    values = trim_values()
    values["w2b4"] = 0.9
    with pytest.raises(ValueError, match="TRIM"):
        blocks.trim(log(values), VDD)


def test_a_trim_log_without_words_fails():
    with pytest.raises(ValueError):
        blocks.trim("pwr1 = 1e-9\n", VDD)


# ---- tdc thresholds ---------------------------------------------------------------

LINE_NETLIST = (ROOT / "cells/tdc_line.spice").read_text()


def wave(path, times, values):
    np.savetxt(path, np.column_stack([times, values]), fmt="%.6e")


def tdc_run(folder, data_shift=0.0, sample_at=6.3e-9, sample_edges=1, launch_high=0.0, drop=None):
    """Flop k's data 100 ps + k x 50 ps after PWM, its clock 300 ps after V2D."""
    values = {"vhalf": 0.9, "launch_pwm": 1.45e-9, "sample_v2d": 1.45e-9, "sample_launch": launch_high}
    for k in range(1, 33):
        values[f"data{k}"] = 1.45e-9 + 100e-12 + k * 50e-12 + data_shift
        values[f"clock{k}"] = 1.45e-9 + 300e-12
    if drop:
        del values[drop]
    (folder / "run.log").write_text(log(values))
    times = np.linspace(0, 7.2e-9, 721)
    wave(folder / "sample_launch.txt", times, np.where(times > sample_at, VDD, 0.0))
    times = np.linspace(0, 3.5e-9, 351)
    levels = np.zeros(times.size)
    for edge in range(sample_edges):
        levels[(times > 1.8e-9 + edge * 0.6e-9) & (times < 2.1e-9 + edge * 0.6e-9)] = VDD
    wave(folder / "sample_sample.txt", times, levels)


def test_tdc_thresholds_of_a_known_run(tmp_path):
    tdc_run(tmp_path)
    found = blocks.tdc(tmp_path, LINE_NETLIST)
    assert found.thresholds == pytest.approx(-200e-12 + 50e-12 * np.arange(1, 33))
    assert found.lsb == pytest.approx(50e-12)
    assert found.unsampled == 16


def test_a_flop_whose_data_comes_after_the_timeout_fails(tmp_path):
    # flop 20's data arrives at 2.55 ns
    tdc_run(tmp_path, sample_at=2.525e-9)
    with pytest.raises(ValueError, match="before flop 20 saw its data"):
        blocks.tdc(tmp_path, LINE_NETLIST)


@pytest.mark.parametrize("edges", [0, 2])
def test_a_sample_run_without_exactly_one_sample_fails(tmp_path, edges):
    tdc_run(tmp_path, sample_edges=edges)
    with pytest.raises(ValueError, match=f"rose {edges} times"):
        blocks.tdc(tmp_path, LINE_NETLIST)


def test_a_launch_in_the_sample_run_fails(tmp_path):
    tdc_run(tmp_path, launch_high=1.7)
    with pytest.raises(ValueError, match="launch latch"):
        blocks.tdc(tmp_path, LINE_NETLIST)


@pytest.mark.parametrize("drop", ["data7", "clock32", "sample_v2d"])
def test_a_missing_tdc_figure_fails(tmp_path, drop):
    tdc_run(tmp_path, drop=drop)
    with pytest.raises(ValueError, match="missing"):
        blocks.tdc(tmp_path, LINE_NETLIST)


def test_a_missing_sample_wave_fails(tmp_path):
    tdc_run(tmp_path)
    (tmp_path / "sample_sample.txt").unlink()
    with pytest.raises(ValueError, match="does not exist"):
        blocks.tdc(tmp_path, LINE_NETLIST)


# ---- noise ----------------------------------------------------------------------

def noise_run(folder, density=20e-9, tap_density=100e-9, held=0.9, drop_file=None, line=(0.6e-9, 0.7e-9)):
    """A noise bench folder: 1 ns stages sloping 1 V/ns, taps 20 mV higher move them 10 ps."""
    values = {"vhalf": 0.9, "line_first": line[0], "line_last": line[1]}
    for letter in blocks.STAGES:
        values.update({f"start_{letter}": 0.5e-9, f"cross_{letter}": 1.5e-9, f"slope_{letter}": -1e9,
                       f"raised_start_{letter}": 0.5e-9, f"raised_cross_{letter}": 1.49e-9,
                       f"held_{letter}": held})
    for tap in ("vns", "vps", "vnb", "vpb"):
        values.update({f"tap_{tap}": 1.0, f"raised_tap_{tap}": 1.02})
    (folder / "run.log").write_text(log(values))
    frequencies = np.logspace(4, 11, 141)
    for name in list(blocks.STAGES) + ["vns", "vps", "vnb", "vpb"]:
        if name == drop_file:
            continue
        level = tap_density if name.startswith("v") else density
        rows = np.column_stack([frequencies, np.full(frequencies.size, level)])
        np.savetxt(folder / f"noise_{name}.txt", rows, fmt="%.6e", header="frequency onoise_spectrum",
                   comments="")


def test_noise_stages_of_a_known_run(tmp_path):
    noise_run(tmp_path)
    stages, width = blocks.noise(tmp_path, VDD)
    edge = model.band_edge(1e-9)
    fast = 20e-9 * math.sqrt(model.NOISE_TOP - edge)
    slow = 100e-9 * math.sqrt(edge - model.TAP_NOISE_FLOOR)
    for name in ("fall", "rise", "delta", "stage_n", "stage_p"):
        assert stages[name].fast == pytest.approx(fast / 1e9, rel=2e-3)
        assert stages[name].sensitivity == pytest.approx(-0.5e-9)
        assert stages[name].slow == pytest.approx(-0.5e-9 * slow, rel=2e-3)
    # two stages of the short line in 100 ps
    assert width == pytest.approx(50e-12)


def test_a_short_line_that_does_not_advance_fails(tmp_path):
    noise_run(tmp_path, line=(0.7e-9, 0.6e-9))
    with pytest.raises(ValueError, match="stage of the short line"):
        blocks.noise(tmp_path, VDD)


def test_a_stage_off_its_switching_point_fails(tmp_path):
    noise_run(tmp_path, held=1.2)
    with pytest.raises(ValueError, match="switching point"):
        blocks.noise(tmp_path, VDD)


def test_silent_divider_resistors_fail(tmp_path):
    noise_run(tmp_path, tap_density=0.5e-9)
    with pytest.raises(ValueError, match="resistors make no noise"):
        blocks.noise(tmp_path, VDD)


def test_a_missing_noise_spectrum_fails(tmp_path):
    noise_run(tmp_path, drop_file="vpb")
    with pytest.raises(ValueError, match="does not exist"):
        blocks.noise(tmp_path, VDD)


def test_a_missing_line_figure_fails(tmp_path):
    noise_run(tmp_path)
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text("\n".join(line for line in text.splitlines()
                                                if not line.startswith("line_last")))
    with pytest.raises(ValueError, match="missing"):
        blocks.noise(tmp_path, VDD)
