# ============================================================================
# test_power.py    power bench parts and their figures
# ============================================================================

import pathlib

import pytest

from bucvtc import measure, power

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "power.sp").read_text()
VDD  = 1.8


def log_text(code_first=5, code_last=9, levels=None):
    figures = {name: 0.1 * (k + 1) for k, name in enumerate(power.BLOCKS)}
    for end, code in (("a", code_first), ("b", code_last)):
        for weight, bit in zip((16, 8, 4, 2, 1), power.BITS):
            figures[f"{bit}{end}"] = VDD if code & weight else 0.0
    figures.update(levels or {})
    return "\n".join(f"{name:<20} =  {value:.6e}" for name, value in figures.items()) + "\n"


# ---- parts of the ramp -----------------------------------------------------------

def test_parts_cover_the_rail_in_equal_steps():
    rails = [rail for index in range(power.PARTS) for rail in power.part_rails(index)]
    assert rails[0] == pytest.approx(power.RAIL_LOW)
    assert rails[-1] == pytest.approx(power.RAIL_HIGH)
    step = (power.RAIL_HIGH - power.RAIL_LOW) / (power.PARTS * power.MEASURED - 1)
    for index in range(power.PARTS):
        first, last = power.part_rails(index)
        assert last - first == pytest.approx(step * (power.MEASURED - 1))
    assert power.part_rails(1)[0] - power.part_rails(0)[1] == pytest.approx(step)


def test_retime_sets_one_part():
    text = power.retime(DECK, 1)
    first, last = power.part_rails(1)
    assert f"PWL(0 {first:.6f} 21n {first:.6f} 71n {last:.6f} 90n {last:.6f})" in text
    assert ".tran 20p 87n" in text
    assert text.count("from=21n to=81n") == 7
    assert text.count("at=36n") == 5
    assert text.count("at=86n") == 5
    assert "117n" not in text and "111n" not in text


def test_retime_of_a_changed_deck_fails():
    with pytest.raises(ValueError, match="from=11n to=111n"):
        power.retime(DECK.replace("from=11n to=111n", "from=11n to=112n", 1), 0)
    with pytest.raises(ValueError, match="PWL"):
        power.retime(DECK.replace("101n 1.95", "100n 1.95"), 0)


# ---- figures -------------------------------------------------------------------

def test_part_figures_known_answer():
    values, codes = power.part_figures(log_text(code_first=5, code_last=18), VDD)
    assert values["total_mw"] == pytest.approx(0.7)
    assert values["divider_mw"] == pytest.approx(0.1)
    assert codes == [5, 18]


def test_unknown_logic_level_fails():
    text = log_text(levels={"c2a": 0.9})
    with pytest.raises(ValueError, match="unknown from the logic"):
        power.part_figures(text, VDD)


def test_missing_or_garbled_figure_fails():
    text = log_text()
    with pytest.raises(ValueError, match="tdc_mw"):
        power.part_figures("\n".join(line for line in text.splitlines() if not line.startswith("tdc_mw")), VDD)
    with pytest.raises(ValueError, match="logic_mw"):
        power.part_figures(text.replace("logic_mw             =  4.000000e-01", "logic_mw             =  4.0x0e-01"),
                           VDD)


def test_combine_takes_the_mean_of_the_parts():
    low = {name: 1.0 for name in power.BLOCKS}
    high = {name: 2.0 for name in power.BLOCKS}
    high["logic_mw"] = 4.0
    for parts in ([(low, [1, 4]), (high, [6, 9])], [(high, [1, 4]), (low, [6, 9])]):
        values, codes = power.combine(parts)
        assert values["total_mw"] == pytest.approx(1.5)
        assert values["logic_mw"] == pytest.approx(2.5)
        assert codes == [1, 4, 6, 9]


def test_codes_falling_along_the_ramp_fail():
    values = {name: 1.0 for name in power.BLOCKS}
    with pytest.raises(ValueError, match="code falls"):
        power.combine([(values, [3, 8]), (values, [12, 7])])
    with pytest.raises(ValueError, match="code falls"):
        power.combine([(values, [8, 3])])
    # each part starts from reset, so only its own codes are compared
    assert power.combine([(values, [3, 9]), (values, [7, 12])])[1] == [3, 9, 7, 12]
    with pytest.raises(ValueError, match="no power bench part"):
        power.combine([])


def test_reads_the_real_names():
    assert set(power.BLOCKS) <= {line.split()[2] for line in DECK.splitlines() if line.startswith(".meas tran")}
    assert measure.logic_level(VDD, VDD) == 1
