# ============================================================================
# test_vtc_post.py    known-answer tests of the vtc bench figures
# ============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("vtc_post", ROOT / "benches" / "vtc_post.py")
vtc_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vtc_post)

SLOPE     = 4.5e-9      # s/V of the pulse width, 4.5 ps/mV
BOW       = 28.8e-12    # s, parabola on the width: 1.0 % of span
FALL      = 2.0e-9      # s/V of tf
SINGLE    = 57.6e-12    # s, parabola on the single inverter: 4.5 % of its span
LSB       = 56e-12
XNOR      = 30e-12      # s, PWM edges lag V1 and V2
WINDOW    = 7.5e-9


# ---- synthetic run logs ------------------------------------------------------

def rail(k):
    if k == vtc_post.LOW_POINT:
        return 1.50
    if k == vtc_post.HIGH_POINT:
        return 2.00
    return 1.55 + 0.025 * (k - 1)


def events(k):
    volts = rail(k)
    bow = ((volts - 1.75) / 0.2) ** 2
    edge = 11.1e-9 + 10e-9 * (k - 1)
    fall = 1.6e-9 - FALL * (volts - 1.55)
    width = 0.6e-9 + SLOPE * (volts - 1.55) + BOW * bow
    return {
        "ckv":  edge,
        "ckvf": edge + WINDOW,
        "v1f":  edge + fall,
        "v2r":  edge + fall + width,
        "pwr":  edge + fall + XNOR,
        "pwf":  edge + fall + width + XNOR,
        "one":  edge + fall + SINGLE * bow,
    }


def figures_dict():
    values = {}
    for k in range(1, vtc_post.HIGH_POINT + 1):
        for name, value in events(k).items():
            values[f"{name}{k}"] = value
    launch = 171.1e-9 + 1.2e-9
    for j in range(1, vtc_post.TAPS + 1):
        values[f"tap{j}"] = launch + j * LSB
    values.update(i_starve_n=-80e-6, i_bypass_n=-1.6e-6, i_starve_p=90e-6, i_bypass_p=0.9e-6)
    return values


def log_text(values):
    return "\n".join(f"{name:<20s}=  {value:.9e}" for name, value in values.items()) + "\n"


# ---- known answer --------------------------------------------------------------

def test_known_answer():
    result = vtc_post.figures(log_text(figures_dict()))[0]
    assert result["linearity_pct"] == pytest.approx(1.0, rel=1e-3)
    assert result["linearity_single_pct"] == pytest.approx(4.5, rel=1e-3)
    assert result["linearity_ratio"] == pytest.approx(4.5, rel=1e-3)
    assert result["sensitivity_ps_mv"] == pytest.approx(4.5, rel=1e-6)
    assert result["lsb_ps"] == pytest.approx(56.0, rel=1e-6)
    assert result["gain_ratio"] == pytest.approx(4.5 * 12.5 / 56.0, rel=1e-6)
    assert result["width_low_ns"] == pytest.approx(0.6 + BOW * 1e9, rel=1e-6)
    assert result["width_150_ns"] == pytest.approx(0.6 - 0.225 + BOW * 1e9 * 1.5625, rel=1e-6)
    assert result["end_200_ns"] == pytest.approx(1.6 - 0.9 + 0.6 + 2.025 + BOW * 1e9 * 1.5625 + 0.03, rel=1e-6)
    assert result["tf_span_ns"] == pytest.approx(0.8, rel=1e-6)
    assert result["tr_span_ns"] == pytest.approx(1.8 - 0.8, rel=1e-6)
    assert result["bypass_share_n_pct"] == pytest.approx(2.0, rel=1e-6)
    assert result["bypass_share_p_pct"] == pytest.approx(1.0, rel=1e-6)


def test_gain_ratio_follows_the_lsb():
    values = figures_dict()
    for j in range(1, vtc_post.TAPS + 1):
        values[f"tap{j}"] = values["tap1"] + (j - 1) * 2 * LSB
    result, _ = vtc_post.figures(log_text(values))
    assert result["lsb_ps"] == pytest.approx(112.0, rel=1e-6)
    assert result["gain_ratio"] == pytest.approx(4.5 * 12.5 / 112.0, rel=1e-6)


# ---- edge order ----------------------------------------------------------------

@pytest.mark.parametrize("k", [1, 9, vtc_post.POINTS, vtc_post.HIGH_POINT])
def test_v2_before_v1_is_an_error(k):
    values = figures_dict()
    values[f"v1f{k}"], values[f"v2r{k}"] = values[f"v2r{k}"], values[f"v1f{k}"]
    with pytest.raises(ValueError, match="before V1 falls"):
        vtc_post.figures(log_text(values))


def test_no_first_pulse_at_150_leaves_out_its_width_alone():
    values = figures_dict()
    k = vtc_post.LOW_POINT
    values[f"v2r{k}"] = values[f"v1f{k}"] - 17e-12
    result, notes = vtc_post.figures(log_text(values))
    assert "width_150_ns" not in result
    assert result["overlap_150_ps"] == pytest.approx(-17.0, abs=1e-3)
    assert result["linearity_pct"] == pytest.approx(1.0, rel=1e-3)
    assert len(notes) == 1 and "before V1 falls at 1.500 V" in notes[0]


def test_overlap_150_is_v2_rise_after_v1_fall():
    result, notes = vtc_post.figures(log_text(figures_dict()))
    expected = 0.6 - 0.225 + BOW * 1e9 * 1.5625
    assert result["overlap_150_ps"] == pytest.approx(expected * 1e3, rel=1e-6)
    assert notes == []


def test_pulse_past_the_window_is_an_error():
    values = figures_dict()
    k = vtc_post.HIGH_POINT
    values[f"v2r{k}"] = values[f"ckvf{k}"] + 0.2e-9
    with pytest.raises(ValueError, match="V2 does not rise"):
        vtc_post.figures(log_text(values))


def test_taps_out_of_order_fail():
    values = figures_dict()
    values["tap7"], values["tap8"] = values["tap8"], values["tap7"]
    with pytest.raises(ValueError, match="tap 8"):
        vtc_post.figures(log_text(values))


# ---- missing or garbled input ------------------------------------------------------

@pytest.mark.parametrize("name", ["v1f3", "tap8", "i_starve_p", "ckvf19"])
def test_missing_figure_fails(name):
    values = figures_dict()
    del values[name]
    with pytest.raises(ValueError, match="missing"):
        vtc_post.figures(log_text(values))


def test_garbled_figure_fails():
    text = log_text(figures_dict()).replace("v2r4                =  ", "v2r4                =  nan")
    text = text.replace("nan" + text.split("v2r4                =  nan")[1].split("\n")[0], "nan")
    with pytest.raises(ValueError, match="not a number"):
        vtc_post.figures(text)


def test_failed_measure_is_missing():
    lines = [line for line in log_text(figures_dict()).splitlines() if not line.startswith("pwf12 ")]
    lines.append("pwf12               failed!")
    with pytest.raises(ValueError, match="missing pwf12"):
        vtc_post.figures("\n".join(lines))


def test_empty_log_fails():
    with pytest.raises(ValueError):
        vtc_post.figures("")


def test_main_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        vtc_post.main()
    assert stop.value.code != 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text(figures_dict()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vtc_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["width_150_ns"]) > 0
    assert float(printed["gain_ratio"]) == pytest.approx(4.5 * 12.5 / 56.0, rel=1e-5)
    assert np.isfinite(float(printed["linearity_pct"]))


def test_main_notes_a_missing_first_pulse(tmp_path, monkeypatch, capsys):
    values = figures_dict()
    k = vtc_post.LOW_POINT
    values[f"pwr{k}"] = values[f"ckvf{k}"] + 1e-9
    (tmp_path / "run.log").write_text(log_text(values))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vtc_post.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("note: no first pulse at 1.50 V")
    printed = dict(line.split(" = ") for line in lines[1:])
    assert "width_150_ns" not in printed
    assert "gain_ratio" in printed
