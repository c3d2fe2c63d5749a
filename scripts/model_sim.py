"""The real-number model in Icarus"""

import subprocess
from pathlib import Path

from . import measure, transfer
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/housnap_model.sv", ROOT / "logic/housnap_clock_gate.sv", ROOT / "logic/housnap_control.sv", ROOT / "benches/model_bench.sv"]
# A model run takes about a minute beside other runs; the guard allows for a slower machine.
MINUTES = 20


def build(folder):
    """Compile the model, the control and the model bench into folder/model.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    built = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(built), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not built.exists():
        raise MeasureError(f"the model does not compile: {(done.stderr or done.stdout).strip()[:500]}")
    return built


def run(folder, name, arguments, minutes=MINUTES):
    """Run the model bench with plusargs and return its output, kept as folder/name.log."""
    built = build(folder)
    command = ["vvp", "-n", str(built), *[f"+{key}={value}" for key, value in arguments.items()]]
    print(f"running the model: {name}", flush=True)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the model run {name} took more than {minutes} minutes") from None
    text = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"the model run {name} failed with exit code {done.returncode}; see {folder}/{name}.log")
    return text


def sweep(folder, parameters, iref, vrst, step):
    """Conversions of a rising input from below the first code edge until the over flag holds for a code."""
    return transfer.read_conversions(run(folder, "sweep", {"mode": "sweep", "housnap_params": parameters, "iref": f"{iref:.9g}",
                                                           "vrst": f"{vrst:.9g}", "step": f"{step:.9g}"}))


def staircase(folder, parameters, iref, vrst, levels, cells):
    """Codes by cell of one burst of eight levels and one readout of the given cells, each with its crossing.

    The crossing is the time from the ramp release to the comparator's first rise in clock counts, None when the
    comparator never rose during the ramp.
    """
    arguments = {"mode": "staircase", "housnap_params": parameters, "iref": f"{iref:.9g}", "vrst": f"{vrst:.9g}",
                 "mask": sum(1 << cell for cell in cells)}
    arguments.update({f"level{cell}": f"{volts:.9g}" for cell, volts in enumerate(levels)})
    text = run(folder, "staircase", arguments)
    codes = {}
    for _, cell, code, _ in transfer.read_conversions(text):
        if cell in codes:
            raise MeasureError(f"the model reported cell {cell} twice")
        codes[cell] = {"code": min(max(code, 0), 255), "over": code == transfer.OVER, "under": code == transfer.UNDER}
    if sorted(codes) != sorted(cells):
        raise MeasureError(f"the model converted cells {sorted(codes)}, not {sorted(cells)}")
    crossings = transfer.read_crossings(text)
    if sorted(cell for cell, _ in crossings) != sorted(cells):
        raise MeasureError(f"the model timed crossings of cells {sorted(cell for cell, _ in crossings)}, not {sorted(cells)}")
    for cell, time in crossings:
        codes[cell]["counts"] = None if time is None else time * 1e-9 / measure.CLOCK_PERIOD
    return codes
