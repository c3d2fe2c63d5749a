"""ngspice runs for the command benches"""

import fcntl
import hashlib
import os
import re
import shutil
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
        # Runs of one sign-off share the logs of identical decks here (run, shared): signoff gives each bench and
        # corner the folder spec/BENCH/CORNER below the sign-off's own.
        self.shared = self.folder.parents[2] / "shared_runs" if len(self.folder.parents) > 2 else self.folder / "shared_runs"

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


def included(word, base=None):
    """The file that a deck names by word, in quotes or not, from the deck's folder base unless the path is absolute."""
    path = Path(word.strip("\"'"))
    return path if base is None or path.is_absolute() else Path(base) / path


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
            path = included(words[1], base)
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


READ_FILES = re.compile(r'^\s*\.(?:include|inc|lib)\s+("[^"]+"|\'[^\']+\'|\S+)|(?:input_file|sim_args)\s*=\s*\[?\s*"([^"]+)"', re.I | re.M)
OSDI = re.compile(r"^\s*osdi\s+(\S+)", re.M)


def fingerprint(text, base):
    """A digest of all that ngspice reads for a deck: the deck without its title and comment lines, and by content every file
    that it or a file it includes names (.include, .lib, a d_source file, the logic of a d_cosim), the start-up file
    that signoff gives ngspice with each compiled model it loads, and the ngspice program's size and time. A file
    counts by its contents and not by its place, so benches whose netlists lie in their own folders agree."""
    digests = {}

    def of_file(path):
        path = path.resolve()
        if path not in digests:
            digests[path] = "pending"
            digests[path] = of_text(path.read_bytes().decode(errors="replace"), path.parent)
        return digests[path]

    def of_text(text, base):
        def named(match):
            word = match[1] or match[2]
            path = included(word, base)
            return match[0].replace(word, f"<{of_file(path)}>") if path.is_file() else match[0]
        # a comment line is not read, and signoff names the bench in the netlist's first one
        text = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
        return hashlib.sha256(READ_FILES.sub(named, text).encode()).hexdigest()

    digest = hashlib.sha256(of_text(text.split("\n", 1)[1] if "\n" in text else "", base).encode())
    init = Path(os.environ.get("SPICE_USERINIT_DIR", ".")) / ".spiceinit"
    if init.is_file():
        startup = init.read_text()
        digest.update(startup.encode())
        for word in OSDI.findall(startup):
            path = Path(word.strip("\"'"))
            digest.update(hashlib.sha256(path.read_bytes()).digest() if path.is_file() else b"missing")
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")
    state = Path(program).resolve().stat()
    digest.update(f"{state.st_size} {state.st_mtime_ns}".encode())
    return digest.hexdigest()


def run(folder, name, text, minutes=40, shared=None):
    """Run one deck in its own folder and return the log; any error in it fails the bench.

    With a shared folder, the first run of a deck keeps its log there under the deck's fingerprint, and a later run
    of a deck with the same fingerprint, in this or another bench of the same sign-off, takes that log in place of
    running ngspice again, and says so. A run that failed leaves nothing there.
    """
    folder = Path(folder) / name
    if twice := defined_twice(text, folder):
        raise SimulationError(f"{name}: subcircuits defined more than once: {', '.join(twice)}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    if shared is None:
        return simulate(folder, name, minutes)
    shared = Path(shared)
    shared.mkdir(parents=True, exist_ok=True)
    key = fingerprint(text, folder)
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept, origin = shared / f"{key}.log", shared / f"{key}.from"
        if kept.is_file() and origin.is_file():
            print(f"reused {name}: the same deck, with the same files, ran in {origin.read_text().strip()}", flush=True)
            log = kept.read_text()
            (folder / f"{name}.log").write_text(log)
            return log
        log = simulate(folder, name, minutes)
        kept.write_text(log)
        origin.write_text(f"{folder}\n")
        return log


def simulate(folder, name, minutes):
    """ngspice on the deck name.sp in folder; the log, or a SimulationError."""
    deck = folder / f"{name}.sp"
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
