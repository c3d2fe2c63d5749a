"""Logic bench and reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROL = ["logic/housnap_clock_gate.sv", "logic/housnap_control.sv"]
SOURCES = {
    "housnap_tb": [*CONTROL, "model/housnap_model.sv", "tests/logic/housnap_tb.sv"],
    "reset_tb": [*CONTROL, "tests/logic/reset_tb.sv"],
}
# The model's parameters from a tt block run (make model-params)
PARAMETERS = {"housnap_tb": "model/housnap_tt.params"}
MINUTES = 10
BENCH_DONE = re.compile(r"housnap_tb done: (\d+) failures in (\d+) checks")
RESET_DONE = re.compile(r"reset_tb done: (\d+) unknown output bits in (\d+) samples of every output")
# $error and $fatal lines of vvp, from the model's parameter file or any assertion
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL):", re.M)


class LogicBenchError(Exception):
    pass


def summary(text, pattern, name):
    """The two counts of a bench's one closing line."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(f"{name} done:")]
    if len(lines) != 1:
        raise LogicBenchError(f"{name}: {len(lines)} closing lines, expected one")
    if not (match := pattern.fullmatch(lines[0])):
        raise LogicBenchError(f"{name}: garbled closing line: {lines[0]}")
    return int(match[1]), int(match[2])


def bench_failures(text):
    """Failed checks of the bench around the model, which must agree with its FAIL lines."""
    failures, checks = summary(text, BENCH_DONE, "housnap_tb")
    listed = sum(line.startswith("FAIL ") for line in text.splitlines())
    if listed != failures:
        raise LogicBenchError(f"housnap_tb: {listed} FAIL lines against a count of {failures}")
    if checks == 0:
        raise LogicBenchError("housnap_tb: no check ran")
    return failures


def reset_unknowns(text):
    """Unknown output bits after reset, which must agree with the bits the test listed."""
    unknowns, samples = summary(text, RESET_DONE, "reset_tb")
    listed = sum(line.startswith("unknown output bit") for line in text.splitlines())
    if (listed == 0) != (unknowns == 0):
        raise LogicBenchError(f"reset_tb: {listed} listed unknown bits against a count of {unknowns}")
    if samples == 0:
        raise LogicBenchError("reset_tb: no output was sampled")
    return unknowns


def simulate(name, folder, root=ROOT):
    """Compile and run one bench in Icarus and return its output."""
    sources = [root / source for source in SOURCES[name]]
    parameters = [root / PARAMETERS[name]] if name in PARAMETERS else []
    if missing := [str(source) for source in sources + parameters if not source.exists()]:
        raise LogicBenchError(f"{name}: missing {', '.join(missing)}")
    built = folder / f"{name}.vvp"
    print(f"compiling {name}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", built, *sources], capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicBenchError(f"{name}: iverilog exit code {done.returncode}\n{done.stderr.strip()}")

    print(f"running {name}", flush=True)
    try:
        done = subprocess.run(["vvp", "-n", built, *[f"+housnap_params={path}" for path in parameters]], cwd=folder,
                              capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{name} took more than {MINUTES} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    print(log, end="" if log.endswith("\n") else "\n", flush=True)
    check_run(name, log, done.returncode)
    return log


def check_run(name, log, code):
    """Fail a run that vvp ended with an error or in which the simulator reported one."""
    if code != 0:
        raise LogicBenchError(f"{name}: vvp exit code {code}")
    if bad := SIMULATOR_ERROR.search(log):
        raise LogicBenchError(f"{name}: the simulator reported {bad[1]}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    # run both, so that a failure of one still leaves the other's figure in the log
    figures, errors = {}, []
    for name, figure, read in (("housnap_tb", "failures", bench_failures), ("reset_tb", "reset_unknowns", reset_unknowns)):
        try:
            figures[figure] = read(simulate(name, folder))
        except LogicBenchError as error:
            errors.append(str(error))
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    if errors:
        print("logic bench failed: " + "; ".join(errors), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
