# ============================================================================
# test_make_targets.py    targets that run benches build the files they need
# ============================================================================
# A bench of signoff/bucvtc.toml reads the drawn core's GDS, which no clone
# holds. Each make target that runs such a bench must make it first; the
# dry run with -B lists every command that a fresh clone would run.

import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "bucvtc.toml"
BENCH_TARGETS = ["ramp", "corners", "crossings", "model-corners", "model-mismatch"]


def layout_paths(text):
    """GDS paths that a configuration's [[cell]] entries name."""
    paths = [cell["layout"] for cell in tomllib.loads(text).get("cell", []) if "layout" in cell]
    if not paths:
        raise ValueError("the configuration names no layout")
    return paths


def dry_run(target):
    result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_layout_paths_reads_cells():
    text = ('[library]\nlayout = "build/gds/{cell}.gds"\n'
            '[[cell]]\nname = "a"\nlayout = "build/gds/a.gds"\n[[cell]]\nname = "b"\nlayout = "x/b.gds"\n')
    assert layout_paths(text) == ["build/gds/a.gds", "x/b.gds"]


def test_layout_paths_fails_without_layout():
    with pytest.raises(ValueError):
        layout_paths('[[cell]]\nname = "a"\n')


def test_layout_paths_fails_on_garbled_configuration():
    with pytest.raises(tomllib.TOMLDecodeError):
        layout_paths('[[cell]\nlayout = "a.gds"\n')


@pytest.mark.parametrize("target", BENCH_TARGETS)
def test_bench_target_draws_layout(target):
    commands = dry_run(target)
    for path in layout_paths(CONFIG.read_text()):
        assert f"--out {path}" in commands, f"make {target} does not draw {path}"
