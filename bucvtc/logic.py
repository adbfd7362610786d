# ============================================================================
# logic.py    Icarus testbench and reset test of the control logic
# ============================================================================

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT   = pathlib.Path(__file__).resolve().parents[1]
RTL    = ROOT / "rtl" / "bucvtc_control.sv"
BENCH  = ROOT / "benches" / "control_bench.sv"
MODEL  = ROOT / "benches" / "control_model.sv"
RESET  = ROOT / "benches" / "control_reset.sv"

# Runs besides the RTL's own defaults: the shortest wait with the reset word
# at the top of the range, and a long wait with it at the bottom
OTHER_RUNS = [
    {"CAL_WAIT": 1,  "TRIM_RESET": 63},
    {"CAL_WAIT": 12, "TRIM_RESET": 0},
]

BENCH_SUMMARY = re.compile(r"checks = (\d+) failures = (\d+)")
RESET_SUMMARY = re.compile(r"samples = (\d+) unknown_outputs = (\d+)")
RADIX         = {"d": 10, "b": 2, "h": 16, "o": 8, None: 10}


class LogicError(RuntimeError):
    pass


# ---- parsing ---------------------------------------------------------------

def rtl_default(text, name):
    """Default value of parameter `name` in SystemVerilog source."""
    match = re.search(rf"\bparameter\b[^=;,]*\b{name}\s*=\s*(?:\d*'[sS]?([dbhoDBHO]))?\s*([0-9a-fA-F_]+)\b", text)
    if match is None:
        raise LogicError(f"no default of {name} found")
    radix = RADIX[match[1].lower() if match[1] else None]
    try:
        return int(match[2].replace("_", ""), radix)
    except ValueError:
        raise LogicError(f"default of {name} is not a number: {match[2]}") from None


def rtl_defaults(text):
    return {name: rtl_default(text, name) for name in ("CAL_WAIT", "TRIM_RESET")}


def summary(output, pattern, what):
    """The two counts of the one summary line that starts with `what`."""
    lines = [line.strip() for line in output.splitlines() if line.strip().split(" ")[:1] == [what]]
    if not lines:
        raise LogicError(f"no summary line starting with '{what}'")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} summary lines starting with '{what}'")
    match = pattern.fullmatch(lines[0])
    if match is None:
        raise LogicError(f"summary line not understood: {lines[0]}")
    count, found = int(match[1]), int(match[2])
    if count == 0:
        raise LogicError(f"summary line counts no {what}: {lines[0]}")
    return count, found


def bench_summary(output):
    """(checks, failures) of the self-checking bench."""
    return summary(output, BENCH_SUMMARY, "checks")


def reset_summary(output):
    """(samples, unknown output bits) of the reset test."""
    return summary(output, RESET_SUMMARY, "samples")


# ---- Icarus ------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def compile_bench(folder, name, top, sources, parameters):
    image = folder / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [str(source) for source in sources]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed on {name} (exit {done.returncode}):\n{done.stderr[-2000:]}")
    return image


def simulate(folder, image):
    done = subprocess.run([tool("vvp"), "-n", image.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{image.stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp failed on {image.name} (exit {done.returncode}):\n{done.stderr[-2000:]}")
    return done.stdout


def run_bench(folder, rtl, parameters):
    name = f"control_bench_wait{parameters['CAL_WAIT']}_reset{parameters['TRIM_RESET']}"
    image = compile_bench(folder, name, "control_bench", [BENCH, MODEL, rtl], parameters)
    try:
        return bench_summary(simulate(folder, image))
    except LogicError as error:
        raise LogicError(f"{name}: {error}") from None


def run_reset(folder, rtl):
    image = compile_bench(folder, "control_reset", "control_reset", [RESET, rtl], {})
    try:
        return reset_summary(simulate(folder, image))
    except LogicError as error:
        raise LogicError(f"control_reset: {error}") from None


# ---- main ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucvtc.logic")
    parser.add_argument("--rtl", type=pathlib.Path, default=RTL, help="control logic source")
    arguments = parser.parse_args(argv)

    rtl = arguments.rtl.resolve()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        runs = [rtl_defaults(rtl.read_text())] + OTHER_RUNS
        checks = failures = 0
        for parameters in runs:
            count, failed = run_bench(folder, rtl, parameters)
            print(f"logic: CAL_WAIT {parameters['CAL_WAIT']}, TRIM_RESET {parameters['TRIM_RESET']}: "
                  f"{count} checks, {failed} failures", flush=True)
            checks += count
            failures += failed
        samples, unknown = run_reset(folder, rtl)
        print(f"logic: reset test: {samples} samples, {unknown} unknown output bits", flush=True)
    except (LogicError, OSError) as error:
        sys.exit(f"logic: {error}")

    if failures or unknown:
        print(f"logic: the failing lines are in the logs under {folder}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"reset_samples = {samples}")


if __name__ == "__main__":
    main()
