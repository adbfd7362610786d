# ============================================================================
# test_spicerun.py    parallel ngspice runs on tiny decks
# ============================================================================

import pathlib
import threading

import pytest

from bucvtc import measure, spicerun

RC_DECK = """tiny RC step
V1 in 0 PULSE(0 1 1n 10p 10p 20n 40n)
R1 in out 1k
C1 out 0 1p
.tran 10p 6n
.meas tran settled find v(out) at=6n
.meas tran crossing when v(out)=0.5 rise=1
.control
set num_threads=1
.endc
.end
"""

OWN_RUN_DECK = """tiny RC step with its own run
V1 in 0 PULSE(0 1 1n 10p 10p 20n 40n)
R1 in out 1k
C1 out 0 1p
.tran 10p 6n
.save v(out)
.meas tran settled find v(out) at=6n
.control
set num_threads=1
run
wrdata out.dat v(out)
quit
.endc
.end
"""

BROKEN_DECK = """tiny deck with an unknown model
V1 in 0 1
M1 out in 0 0 nokit_nmos w=1u l=1u
R1 in out 1k
.tran 10p 1n
.end
"""


@pytest.fixture(autouse=True)
def slots(tmp_path, monkeypatch):
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    monkeypatch.setenv("BUCVTC_WORKERS", "2")


def test_tiny_deck_gives_its_known_answer(tmp_path):
    log, = spicerun.run_all([(tmp_path / "rc", RC_DECK)])
    figures = measure.read_figures(log, ["settled", "crossing"])
    # 1 - exp(-5 ns / 1 ns) at 6 ns, and 1 ns + ln 2 x 1 ns to half swing
    assert figures["settled"] == pytest.approx(0.9933, abs=2e-3)
    assert figures["crossing"] == pytest.approx(1.693e-9, abs=2e-11)
    assert (tmp_path / "rc" / "run.log").read_text() == log


def test_own_run_deck_runs_once(tmp_path):
    log, = spicerun.run_all([(tmp_path / "own", OWN_RUN_DECK)])
    assert len([line for line in log.splitlines() if line.startswith("settled")]) == 1
    table = measure.read_table(str(tmp_path / "own" / "out.dat"), ["out"])
    assert table["out"][-1] == pytest.approx(0.9933, abs=2e-3)


def test_logs_come_back_in_job_order_with_progress(tmp_path):
    seen = []
    decks = [RC_DECK.replace("1k", resistance) for resistance in ("1k", "2k", "500")]
    logs = spicerun.run_all([(tmp_path / f"run{index}", deck) for index, deck in enumerate(decks)],
                            lambda finished, total, folder, seconds: seen.append((finished, total, folder.name)))
    crossings = [measure.read_figures(log, ["crossing"])["crossing"] for log in logs]
    assert crossings == pytest.approx([1.693e-9, 2.386e-9, 1.347e-9], abs=3e-11)
    assert sorted(finished for finished, _, _ in seen) == [1, 2, 3]
    assert {total for _, total, _ in seen} == {3}
    assert sorted(name for _, _, name in seen) == ["run0", "run1", "run2"]


def test_deck_with_an_error_raises(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="ngspice failed"):
        spicerun.run_all([(tmp_path / "good", RC_DECK), (tmp_path / "broken", BROKEN_DECK)])


def test_failed_measure_leaves_its_figure_missing(tmp_path):
    deck = RC_DECK.replace("rise=1", "rise=2")
    log, = spicerun.run_all([(tmp_path / "rc", deck)])
    assert measure.read_figures(log, ["settled"])["settled"] == pytest.approx(0.9933, abs=2e-3)
    with pytest.raises(ValueError, match="missing crossing"):
        measure.read_figures(log, ["settled", "crossing"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spicerun.SimulationError, match="not on PATH"):
        spicerun.run_all([(tmp_path / "rc", RC_DECK)])


def test_workers_follow_the_setting(monkeypatch):
    assert spicerun.workers(10) == 2
    assert spicerun.workers(1) == 1
    monkeypatch.setenv("BUCVTC_WORKERS", "5")
    assert spicerun.workers(3) == 3


def test_a_run_takes_the_free_slot_when_its_own_is_held():
    held = spicerun.claim_slot(0)
    other = spicerun.claim_slot(0)
    assert pathlib.Path(held.name).name == "slot0"
    assert pathlib.Path(other.name).name == "slot1"
    held.close()
    other.close()


def test_a_run_waits_while_every_slot_is_held():
    held = [spicerun.claim_slot(0), spicerun.claim_slot(1)]
    got = []
    waiting = threading.Thread(target=lambda: got.append(spicerun.claim_slot(1, pause=0.01)))
    waiting.start()
    waiting.join(0.3)
    assert not got
    held[0].close()
    waiting.join(5)
    assert [pathlib.Path(handle.name).name for handle in got] == ["slot0"]
    got[0].close()
    held[1].close()
