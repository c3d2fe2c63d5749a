"""Logic bench counts"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from scripts import logic_bench
from scripts.logic_bench import LogicBenchError

ROOT = Path(__file__).resolve().parent.parent

BENCH_LOG = """model window 0.5012 to 1.2988 V, 3.116 mV a code, tolerance 2.0 codes, lead 19
readout of cells 11111111
  cell 0 at 1.4000 V: code 255 over 1 under 0, expected 256
FAIL at 35685.0 ns: cell 0 code 247 over 0 under 0, the comparator gives count 28 (lead 19)
  cell 5 at 0.8170 V: code 112 over 0 under 0, expected 111
FAIL at 38565.0 ns: cell 5 code 112 over 0 under 0, the comparator gives count 163 (lead 19)
0 comparator changes on a clock edge during a ramp, each taken either way
housnap_tb done: 2 failures in 328 checks
"""

RESET_LOG = """reset released at 32.0 ns
unknown output bit 28 as reset is released at 32.0 ns
unknown output bit 27 at a rising edge at 35.0 ns
17 codes in the window, 18 under, 31 over
reset_tb done: 3 unknown output bits in 40004 samples of every output
"""


def passing(log):
    """The log with its failures taken out and its count set to zero."""
    kept = [line for line in log.splitlines() if not line.startswith(("FAIL", "unknown"))]
    return re.sub(r"done: \d+ ", "done: 0 ", "\n".join(kept))


def test_bench_failures_are_counted():
    assert logic_bench.bench_failures(BENCH_LOG) == 2
    assert logic_bench.bench_failures(passing(BENCH_LOG)) == 0


def test_reset_unknowns_are_counted():
    assert logic_bench.reset_unknowns(RESET_LOG) == 3
    assert logic_bench.reset_unknowns(passing(RESET_LOG)) == 0


BAD_LOGS = [
    ("bench", BENCH_LOG.replace("housnap_tb done: 2 failures in 328 checks\n", "")),
    ("bench", BENCH_LOG + "housnap_tb done: 2 failures in 328 checks\n"),
    ("bench", BENCH_LOG.replace("done: 2 failures", "done: 2x failures")),
    ("bench", BENCH_LOG.replace("done: 2 failures", "done: 1 failures")),
    ("bench", BENCH_LOG.replace("done: 2 failures", "done: 3 failures")),
    ("bench", BENCH_LOG.replace("in 328 checks", "in 0 checks")),
    ("bench", ""),
    ("reset", RESET_LOG.replace("reset_tb done", "reset_tb finished")),
    ("reset", RESET_LOG.replace("3 unknown output bits", "3 unknown bits")),
    ("reset", RESET_LOG.replace("done: 3 ", "done: 0 ")),
    ("reset", passing(RESET_LOG).replace("done: 0 ", "done: 4 ")),
    ("reset", RESET_LOG.replace("in 40004 samples", "in 0 samples")),
    ("reset", ""),
]


@pytest.mark.parametrize("bench, log", BAD_LOGS)
def test_bad_log_fails(bench, log):
    read = logic_bench.bench_failures if bench == "bench" else logic_bench.reset_unknowns
    with pytest.raises(LogicBenchError):
        read(log)


def test_clean_run_passes():
    logic_bench.check_run("housnap_tb", BENCH_LOG, 0)


@pytest.mark.parametrize("log, code", [
    (BENCH_LOG, 1),
    ("FATAL: model/housnap_model.sv:117: unknown parameter 'bus_gane'\n" + BENCH_LOG, 0),
    ("ERROR: tests/logic/housnap_tb.sv:40: assertion\n" + BENCH_LOG, 0),
])
def test_failed_run_fails(log, code):
    with pytest.raises(LogicBenchError):
        logic_bench.check_run("housnap_tb", log, code)


def control_copy(folder, patch=None, bench="reset_tb"):
    """A copy of the control and one of its benches, with a planted bug where asked."""
    for name in logic_bench.SOURCES[bench] + ([logic_bench.PARAMETERS[bench]] if bench in logic_bench.PARAMETERS else []):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    if patch:
        subprocess.run(["patch", "-p1", "-i", ROOT / "tests/faults" / patch], cwd=folder, check=True)
    return folder


def test_reset_test_passes_on_the_control(tmp_path):
    log = logic_bench.simulate("reset_tb", tmp_path, control_copy(tmp_path))
    assert logic_bench.reset_unknowns(log) == 0


def test_reset_test_counts_a_register_without_reset(tmp_path):
    log = logic_bench.simulate("reset_tb", tmp_path, control_copy(tmp_path, "code_without_reset.patch"))
    # the eight code bits, unknown at every edge until the first code is reported
    assert logic_bench.reset_unknowns(log) >= 8 * 2


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicBenchError):
        logic_bench.simulate("housnap_tb", tmp_path, control_copy(tmp_path))


def test_bench_passes_on_the_control(tmp_path):
    log = logic_bench.simulate("housnap_tb", tmp_path, control_copy(tmp_path, bench="housnap_tb"))
    assert logic_bench.bench_failures(log) == 0
    # eight conversions of 6 + 256 + 19 + 1 cycles, the longest readout
    assert "readout of eight cells under: 22.560 us, 2256 cycles" in log.splitlines()


def test_bench_catches_the_counter_on_the_wrong_edge(tmp_path):
    log = logic_bench.simulate("housnap_tb", tmp_path, control_copy(tmp_path, "counter_wrong_edge.patch", "housnap_tb"))
    assert logic_bench.bench_failures(log) > 0
    assert any("the comparator gives count" in line for line in log.splitlines() if line.startswith("FAIL"))


def test_missing_parameter_file_fails(tmp_path):
    for name in logic_bench.SOURCES["housnap_tb"]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    with pytest.raises(LogicBenchError, match="housnap_tt.params"):
        logic_bench.simulate("housnap_tb", tmp_path, tmp_path)
