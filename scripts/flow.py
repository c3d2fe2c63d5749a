"""Routed control: slack at both stdcell corners, routing violations, cells, cell area and die"""

import fcntl
import os
import re
import subprocess
import sys
from pathlib import Path

from . import liberty

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RUN = Path("ihp-sg13g2") / "housnap_control" / "base"
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
SDC = ROOT / "flow" / "constraint.sdc"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A slack this large is no timed path but the timer's infinity
LARGEST_SLACK_NS = 100.0
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}


class FlowError(Exception):
    pass


class Routed:
    """The files of a finished flow run that is newer than every file the run reads."""

    def __init__(self, work=WORK, sources=None):
        self.work = Path(work)
        done = self.work / "flow.done"
        if not done.exists():
            raise FlowError(f"{self.work} holds no finished flow run: run make flow")
        sources = sources if sources is not None else [ROOT / "logic" / "housnap_control.sv", *(ROOT / "flow").iterdir()]
        if newer := sorted(os.path.relpath(path, ROOT) for path in sources if path.stat().st_mtime > done.stat().st_mtime):
            raise FlowError(f"the routed result is older than {', '.join(newer)}: run make flow")

    def file(self, kind, name):
        path = self.work / kind / RUN / name
        if not path.exists():
            raise FlowError(f"{path} is missing")
        return path


def run_tool(command, log, env, minutes=10):
    """Run one tool, keep its output beside the bench, and fail on a non-zero exit."""
    print(f"running {command[0]}, log in {log}", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60, cwd=log.parent,
                              env={**os.environ, **{key: str(value) for key, value in env.items()}})
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} took more than {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exit code {done.returncode}; see {log}")
    return text


def built(work=WORK, command=("make", "--no-print-directory", "flow"), minutes=30):
    """The routed control, made first by the Makefile's flow target if it is missing or older than its sources.

    The sign-off starts the flow bench and the power bench side by side, so one takes a lock and makes the flow while
    the other waits for it; make then finds the result up to date. Each call appends make's output to a log beside
    the flow, so the call that made it keeps its output.
    """
    work = Path(work)
    work.parent.mkdir(parents=True, exist_ok=True)
    log = work.parent / f"{work.name}.make.log"
    with open(work.parent / f"{work.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            with open(log, "a") as stream:
                done = subprocess.run(list(command), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, timeout=minutes * 60)
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow took more than {minutes} minutes; see {log}") from None
        if done.returncode != 0:
            tail = "\n".join(log.read_text().splitlines()[-20:])
            raise FlowError(f"the flow failed with exit code {done.returncode}; see {log}:\n{tail}")
    return Routed(work)


def refuse_messages(text):
    """Fail on any warning or error of the timer, which can leave its exit code at 0."""
    for line in text.splitlines():
        if re.match(r"\s*(Warning|Error)\b", line):
            raise FlowError(f"timer: {line.strip()}")


def read_timing(text):
    """Worst setup and hold slack in ns, and the count of electrical violators, from one OpenSTA session."""
    refuse_messages(text)
    slacks = {}
    for match in re.finditer(r"(?m)^worst slack (max|min) (\S+)\s*$", text):
        if match[1] in slacks:
            raise FlowError(f"worst {match[1]} slack reported twice")
        if not re.fullmatch(NUMBER, match[2]) or abs(float(match[2])) > LARGEST_SLACK_NS:
            raise FlowError(f"worst {match[1]} slack is {match[2]}, not a timed path")
        slacks[match[1]] = float(match[2])
    if missing := [kind for kind in ("max", "min") if kind not in slacks]:
        raise FlowError(f"no worst {' or '.join(missing)} slack in the timer's report")
    section = re.search(r"(?ms)^electrical checks begin$(.*?)^electrical checks end$", text)
    if not section:
        raise FlowError("no electrical checks in the timer's report")
    violators = sum("(VIOLATED)" in line for line in section[1].splitlines())
    return slacks["max"], slacks["min"], violators


def read_route_drc(report, log):
    """Violations left by the detailed router, from its report, checked against its last iteration's count."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox\s*=|comment:)", line):
            raise FlowError(f"unreadable line in the routing report: {line.strip()}")
    iterations = re.findall(r"Number of violations = (\d+)\.", log)
    if not iterations:
        raise FlowError("the routing log gives no violation count")
    if int(iterations[-1]) != count:
        raise FlowError(f"the routing report lists {count} violations, its log {iterations[-1]}")
    return count


def read_antennas(text):
    """Nets that break the antenna rule, from check_antennas."""
    counts = re.findall(r"Found (\d+) net violations", text)
    if len(counts) != 1:
        raise FlowError(f"check_antennas gave {len(counts)} net counts, not one")
    return int(counts[0])


def netlist_cells(text, areas):
    """Count and total area of the cells in a flat Verilog netlist."""
    count, area = 0, 0.0
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", text):
        kind = match[1]
        if kind in KEYWORDS:
            continue
        if kind not in areas:
            raise FlowError(f"instance {match[2]} is a {kind}, which the Liberty lacks")
        count += 1
        area += areas[kind]
    if count == 0:
        raise FlowError("the netlist holds no cell")
    return count, area


def read_die(text):
    """Width and height of the die in um, from the DEF."""
    units = re.findall(r"(?m)^UNITS DISTANCE MICRONS (\d+) ;", text)
    dies = re.findall(r"(?m)^DIEAREA \( 0 0 \) \( (\d+) (\d+) \) ;", text)
    if len(units) != 1 or len(dies) != 1:
        raise FlowError(f"the DEF gives {len(units)} unit lines and {len(dies)} rectangular die areas from the origin, not one each")
    return int(dies[0][0]) / int(units[0]), int(dies[0][1]) / int(units[0])


def read_power(text):
    """Total power in watts from report_power, after checking that the run annotated every pin."""
    refuse_messages(text)
    annotated = re.search(r"(?m)^vcd\s+(\d+)\s*$", text)
    missing = re.search(r"(?m)^unannotated\s+(\d+)\s*$", text)
    if not annotated or not missing:
        raise FlowError("no activity annotation in the power report")
    if int(annotated[1]) == 0 or int(missing[1]) != 0:
        raise FlowError(f"the simulation annotated {annotated[1]} pins and left {missing[1]} unannotated")
    totals = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$", text)
    if len(totals) != 1:
        raise FlowError(f"the power report has {len(totals)} total rows, not one")
    internal, switching, leakage, total = (float(value) for value in totals[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"the power report's total {total} is not the sum of its parts")
    return total


def activity_power(routed, folder, liberty_name):
    """Power of the routed control over one conversion, in watts.

    Yosys rebuilds the routed netlist from the Liberty functions, because Icarus cannot compile the kit's own cell
    models, and Icarus runs it through the conversion in benches/logic_activity.sv. OpenSTA then weighs the toggles of
    every net against the Liberty, with the extracted parasitics as loads.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text, changed = liberty.with_default_conditions((KIT_LIBERTY / liberty_name).read_text())
    library = folder / "power.lib"
    library.write_text(text)
    print(f"power: {changed} default internal power groups of {liberty_name} limited to their own states", flush=True)
    netlist = routed.file("results", "6_final.v")
    model = folder / "gate_model.v"
    run_tool(["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {library}; read_verilog {netlist}; "
              f"hierarchy -top housnap_control; proc; write_verilog -noattr {model}"], folder / "gate_model.log", {})
    run_tool(["iverilog", "-g2012", "-o", "activity.vvp", str(ROOT / "benches" / "logic_activity.sv"), str(model),
              str(ROOT / "benches" / "kit_clock_gate.v")],
             folder / "activity_build.log", {})
    log = run_tool(["vvp", "-n", "activity.vvp", f"+vcd={folder / 'activity.vcd'}"], folder / "activity.log", {})
    if "activity: recorded" not in log:
        raise FlowError(f"the gate-level run did not finish; see {folder / 'activity.log'}")
    report = run_tool(["sta", "-no_splash", "-exit", str(ROOT / "scripts" / "flow_power.tcl")], folder / "power.log",
                      {"POWER_LIBERTY": library, "POWER_NETLIST": netlist, "POWER_SDC": SDC,
                       "POWER_SPEF": routed.file("results", "6_final.spef"), "POWER_VCD": folder / "activity.vcd",
                       "POWER_SCOPE": "logic_activity/control"})
    return read_power(report)


def timing(routed, folder, corner):
    """Worst slack, setup or hold, at one corner with only its Liberty loaded."""
    text = run_tool(["sta", "-no_splash", "-exit", str(ROOT / "scripts" / "flow_timing.tcl")],
                    folder / f"timing_{corner}.log",
                    {"TIMING_LIBERTY": KIT_LIBERTY / CORNERS[corner], "TIMING_NETLIST": routed.file("results", "6_final.v"),
                     "TIMING_SDC": SDC, "TIMING_SPEF": routed.file("results", "6_final.spef")})
    setup, hold, violators = read_timing(text)
    print(f"timing: {corner} corner, setup {setup:.4f} ns, hold {hold:.4f} ns, {violators} electrical violators",
          flush=True)
    return min(setup, hold), violators


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    routed = built()
    slacks, violators = {}, 0
    for corner in CORNERS:
        slacks[corner], found = timing(routed, folder, corner)
        violators += found

    # Count what routing left
    drc = read_route_drc(routed.file("reports", "5_route_drc.rpt").read_text(),
                         routed.file("logs", "5_2_route.log").read_text())
    antennas = read_antennas(run_tool(["openroad", "-no_splash", "-exit", str(ROOT / "scripts" / "flow_antennas.tcl")],
                                      folder / "antennas.log", {"ANTENNA_ODB": routed.file("results", "6_final.odb")}))
    print(f"routing: {drc} DRC violations, {antennas} antenna violations", flush=True)

    # Count the cells
    areas = liberty.areas((KIT_LIBERTY / TYPICAL).read_text())
    cells, area = netlist_cells(routed.file("results", "6_final.v").read_text(), areas)
    width, height = read_die(routed.file("results", "6_final.def").read_text())

    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"violations = {drc + antennas}")
    print(f"electrical_violations = {violators}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"die_width_um = {width:.2f}")
    print(f"die_height_um = {height:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, liberty.LibertyError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
