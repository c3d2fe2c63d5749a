"""ngspice runs for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# Only the level above the listed cells; the sample array and its children come in the netlist, drawn or not
HIERARCHY = ["analog/housnap_analog.spice"]
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|[Tt]imestep too small|simulation\(s\) aborted|Unable to open|"
                   r"could not find a valid modelname|^\s*Undefined parameter|Too (few|many) parameters", re.M)


# Solve transients with KLU: with Sparse the factor time of a capture grew fifteenfold at -40 C. KLU breaks .noise,
# so a noise deck is built without this line.
TRANSIENT_SOLVER = ".options klu\n"


class SimulationError(Exception):
    pass


class Conditions:
    """The corner that signoff gives a command bench through its environment."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddl = float(os.environ["SIGNOFF_VDDL"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"run this through signoff: {missing} is not set") from None

    def header_at(self, temp=None, vdd=None):
        """The header with its temperature and supply replaced where asked."""
        text = self.header
        if temp is not None:
            text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
            if count != 1:
                raise SimulationError("the header has no single .temp line")
        if vdd is not None:
            text += f".param vdd={vdd}\n"
        return text


    def deck(self, title, top, temp=None, vdd=None, noise=False):
        """A deck of the listed cells and the levels above them, with the bench top below."""
        includes = "".join(f'.include "{ROOT / name}"\n' for name in HIERARCHY)
        solver = "" if noise else TRANSIENT_SOLVER
        return (f"* housnap {title} at {self.corner}\n{self.header_at(temp, vdd)}{solver}"
                f".include \"{self.netlist}\"\n{includes}{top}")


def definitions(text, source="deck", base=None, found=None):
    """Every subcircuit defined in a deck and the files it includes, as name: [(file, body), ...]."""
    found = {} if found is None else found
    name, body = None, []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            name, body = words[1].lower(), [line.strip()]
        elif keyword.startswith(".ends") and name:
            found.setdefault(name, []).append((source, "\n".join(body + [line.strip()])))
            name = None
        elif name:
            body.append(line.strip())
        elif keyword in (".include", ".inc") and len(words) > 1:
            path = Path(words[1].strip('"\''))
            if base is not None and not path.is_absolute():
                path = base / path
            if not path.exists():
                raise SimulationError(f"included file {path} is missing")
            definitions(path.read_text(errors="replace"), str(path), path.parent, found)
    return found


def defined_twice(text, base=None):
    """Subcircuits defined in two files, or twice with different bodies.

    signoff writes each listed cell with its whole hierarchy, so its netlist repeats a child word for word
    inside every parent. Only those exact repeats within one file pass.
    """
    return sorted(name for name, places in definitions(text, base=base).items()
                  if len({source for source, _ in places}) > 1 or len({body for _, body in places}) > 1)


def run(folder, name, text, minutes=40):
    """Run one deck in its own folder and return the log; any error in it fails the bench."""
    folder = Path(folder) / name
    if twice := defined_twice(text, folder):
        raise SimulationError(f"{name}: subcircuits defined more than once: {', '.join(twice)}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {name} in {folder}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} took more than {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}; see {folder / (name + '.log')}")
    if bad := FATAL.search(log):
        raise SimulationError(f"{name}: {bad[0].strip()}; see {folder / (name + '.log')}")
    return log


def link_cosim(folder, name):
    """Link the compiled logic beside the deck, since ngspice lowers the case of a sim_args path."""
    built = ROOT / "build" / "logic" / "housnap_cosim.vvp"
    if not built.exists():
        raise SimulationError(f"{built} is missing: run make build")
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    link = place / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(built)
    return "./cosim.vvp"


def guarded(main, name):
    """Run a bench's main and exit non-zero on any failed simulation or measure."""
    from .measure import MeasureError
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
