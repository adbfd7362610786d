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
    text = blocks.deck(inputs, "tdc", tmp_path / "tdc")
    assert text.splitlines()[0].startswith("tdc bench")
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


# ---- vtc --------------------------------------------------------------------------

def vtc_values(drop=None, first_v2=False):
    post = blocks.post_script("vtc")
    rails = list(post.RAIL) + [1.50, 2.00]
    values = {}
    for k, rail in enumerate(rails, start=1):
        edge = 10e-9 * k + 1.1e-9
        fall = 2.0e-9 - 2e-9 * (rail - 1.5)
        rise = 2.2e-9 + 3e-9 * (rail - 1.5)
        if first_v2 and rail == 1.50:
            rise = fall - 0.1e-9
        values.update({f"ckv{k}": edge, f"ckvf{k}": edge + 7.5e-9, f"v1f{k}": edge + fall,
                       f"v2r{k}": edge + rise, f"one{k}": edge + fall,
                       f"pwr{k}": edge + (rise + 0.05e-9 if first_v2 and rail == 1.50 else fall + 0.6e-9),
                       f"pwf{k}": edge + rise + 0.6e-9, f"v2d{k}": edge + rise + 0.15e-9})
    for j in range(1, post.TAPS + 1):
        values[f"tap{j}"] = 180e-9 + j * 50e-12
    values.update(i_starve_n=-80e-6, i_bypass_n=-1.6e-6, i_starve_p=90e-6, i_bypass_p=0.9e-6)
    if drop:
        del values[drop]
    return values


def test_edges_of_a_known_vtc_run():
    found = blocks.edges(log(vtc_values()), 48)
    assert found.rails[0] == pytest.approx(1.50) and found.rails[-1] == pytest.approx(2.00)
    assert found.fall[0] == pytest.approx(2.0e-9)
    assert found.rise[-1] == pytest.approx(3.7e-9)
    assert found.sample_lag == pytest.approx(np.full(19, 0.15e-9))
    assert found.launch_lag == pytest.approx(np.full(19, 0.6e-9))
    # PW at the TDC inputs: rise + 0.15 ns - fall - 0.6 ns
    assert found.sample(1.75) - found.launch(1.75) == pytest.approx(2.95e-9 + 0.15e-9 - 1.5e-9 - 0.6e-9)


def test_a_point_where_v2_rises_first_gives_no_launch_lag():
    found = blocks.edges(log(vtc_values(first_v2=True)), 48)
    assert found.launch_rails.size == 18
    assert found.launch_rails[0] == pytest.approx(1.55)
    assert found.sample(1.50) - found.launch(1.50) < 0


def test_a_pulse_too_narrow_for_pwm_gives_no_launch_lag():
    # V2 rises 28 ps after V1, and the PWM measures caught the next conversion
    values = vtc_values()
    point = blocks.post_script("vtc").LOW_POINT
    values[f"v2r{point}"] = values[f"v1f{point}"] + 28e-12
    values[f"v2d{point}"] = values[f"v2r{point}"] + 0.15e-9
    values[f"pwr{point}"] = values[f"ckv{point}"] + 11.8e-9
    values[f"pwf{point}"] = values[f"ckv{point}"] + 13.4e-9
    found = blocks.edges(log(values), 48)
    assert found.launch_rails[0] == pytest.approx(1.55)
    assert found.sample(1.50) - found.launch(1.50) == pytest.approx(28e-12 + 0.15e-9 - 0.6e-9)


@pytest.mark.parametrize("drop", ["v2d5", "v1f3", "pwr17"])
def test_a_missing_vtc_figure_fails(drop):
    with pytest.raises(ValueError, match="missing"):
        blocks.edges(log(vtc_values(drop)), 48)


def test_a_garbled_vtc_figure_fails():
    text = log(vtc_values()).replace("v2d4 = ", "v2d4 = failed ")
    with pytest.raises(ValueError):
        blocks.edges(text, 48)


# ---- divider and trim -------------------------------------------------------------------

def divider_values(cal_extra=0.0):
    post = blocks.post_script("divider_step")
    values = {}
    for segment, (label, top) in post.SEGMENTS.items():
        extra = cal_extra if label.startswith("cal_up") else 0.0
        for read in range(1, post.READS + 1):
            values[f"vns_{segment}_{read}"] = 0.9 * top + extra
            values[f"vps_{segment}_{read}"] = 0.36 * top + extra
    return values


def test_divider_of_a_known_step_run():
    found = blocks.divider(log(divider_values(cal_extra=0.009)))
    assert found.sense_rails.tolist() == [1.50, 2.00]
    assert found.ratio("vns") == pytest.approx(0.9)
    assert found.ratio("vps") == pytest.approx(0.36)
    assert found.cal_reference == pytest.approx(1.75)
    assert found.sense_rail("vns", 1.75) == pytest.approx(1.76)
    assert found.sense_rail("vps", 1.75) == pytest.approx(1.775)


def test_a_missing_divider_read_fails():
    values = divider_values()
    del values["vps_3_30"]
    with pytest.raises(ValueError, match="missing"):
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


# ---- noise ----------------------------------------------------------------------

def noise_run(folder, density=20e-9, tap_density=100e-9, held=0.9, drop_file=None):
    """A noise bench folder: 1 ns stages sloping 1 V/ns, taps 20 mV higher move them 10 ps."""
    values = {"vhalf": 0.9}
    for letter in blocks.STAGES:
        values.update({f"start_{letter}": 0.5e-9, f"cross_{letter}": 1.5e-9, f"slope_{letter}": -1e9,
                       f"raised_start_{letter}": 0.5e-9, f"raised_cross_{letter}": 1.49e-9,
                       f"held_{letter}": held})
    for tap in ("vns", "vps", "vnb", "vpb"):
        values.update({f"tap_{tap}": 1.0, f"raised_tap_{tap}": 1.02})
    (folder / "run.log").write_text(log(values))
    frequencies = np.logspace(4, 11, 281)
    for name in list(blocks.STAGES) + ["vns", "vps", "vnb", "vpb"]:
        if name == drop_file:
            continue
        level = tap_density if name.startswith("v") else density
        rows = np.column_stack([frequencies, np.full(frequencies.size, level)])
        np.savetxt(folder / f"noise_{name}.txt", rows, fmt="%.6e", header="frequency onoise_spectrum",
                   comments="")


def test_noise_stages_of_a_known_run(tmp_path):
    noise_run(tmp_path)
    stages = blocks.noise_stages(tmp_path, VDD)
    edge = model.band_edge(1e-9)
    fast = 20e-9 * math.sqrt(model.NOISE_TOP - edge)
    slow = 100e-9 * math.sqrt(edge - model.TAP_NOISE_FLOOR)
    for name in ("fall", "rise", "delta", "stage_n", "stage_p"):
        assert stages[name].fast == pytest.approx(fast / 1e9, rel=2e-3)
        assert stages[name].sensitivity == pytest.approx(-0.5e-9)
        assert stages[name].slow == pytest.approx(-0.5e-9 * slow, rel=2e-3)


def test_a_stage_off_its_switching_point_fails(tmp_path):
    noise_run(tmp_path, held=1.2)
    with pytest.raises(ValueError, match="switching point"):
        blocks.noise_stages(tmp_path, VDD)


def test_a_missing_noise_spectrum_fails(tmp_path):
    noise_run(tmp_path, drop_file="vpb")
    with pytest.raises(ValueError, match="does not exist"):
        blocks.noise_stages(tmp_path, VDD)
