"""Control logic in Icarus"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_control_bench_passes(tmp_path):
    built = tmp_path / "control_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", built, ROOT / "logic/housnap_clock_gate.sv", ROOT / "logic/housnap_control.sv", ROOT / "tests/logic/control_tb.sv"], check=True)
    done = subprocess.run(["vvp", "-n", built], capture_output=True, text=True, timeout=120)
    print(done.stdout)
    assert "LOGIC PASS" in done.stdout.splitlines()
    assert "FAIL" not in done.stdout


def test_cosim_wrapper_takes_a_start_on_a_rising_edge(tmp_path):
    built = tmp_path / "cosim_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", built, ROOT / "logic/housnap_clock_gate.sv", ROOT / "logic/housnap_control.sv", ROOT / "benches/housnap_cosim.sv", ROOT / "tests/logic/cosim_tb.sv"], check=True)
    done = subprocess.run(["vvp", "-n", built], capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert "COSIM PASS" in done.stdout.splitlines()
