"""ngspice runs for the command benches."""
import atexit
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Let the benches import the measurement package
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# Lines of an ngspice log that make its results worthless
FATAL = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
    r"could not find|unknown subckt|singular matrix",
    re.IGNORECASE | re.MULTILINE)


# The Icarus shim of d_cosim reports when ngspice rejects a step after the logic has run ahead of
# it. A divider edge of the logic can then come late by that much. Up to REVERSAL_LIMIT this is
# 2 % of the modulator's own +-2.5 ns steps of the divider edge, which the loop filters alike,
# so only a larger reversal voids the run.
REVERSAL = re.compile(r"^Error: time reversal \(([^)]*)->([^)]*)\) in Icarus Shim VPI!\s*$", re.MULTILINE)
REVERSAL_LIMIT = 50e-12


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


STARTED = time.monotonic()


def report_usage():
    own, children = cpu_seconds()
    print(f"# bench CPU time {own + children:.1f} s (script {own:.1f} s, simulators {children:.1f} s), "
          f"wall time {time.monotonic() - STARTED:.1f} s", flush=True)


# Print the CPU time of every bench that sign-off runs, as it ends
if "SIGNOFF_DIR" in os.environ:
    atexit.register(report_usage)


def time_reversals(log):
    """Remove the shim's time-reversal reports from a log; return the rest, their count and the largest.

    Raises when a report cannot be read or goes back by more than REVERSAL_LIMIT.
    """
    largest = 0.0
    count = 0
    for match in REVERSAL.finditer(log):
        try:
            back = float(match[1]) - float(match[2])
        except ValueError:
            raise SimulationError(f"unreadable time reversal: {match[0].strip()}") from None
        if not back >= 0 or back > REVERSAL_LIMIT:
            raise SimulationError(f"the logic ran {back * 1e12:.3g} ps ahead of ngspice: {match[0].strip()}")
        largest = max(largest, back)
        count += 1
    return REVERSAL.sub("", log), count, largest


def environment_file(name):
    """A path that the sign-off tool gives through the environment."""
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    path = Path(value)
    if not path.exists():
        raise SimulationError(f"{name} names {path}, which does not exist")
    return path


def kit_settings():
    """The sign-off tool's ngspice start-up file, which must set ngbehavior=hsa for the kit's models.

    signoff points SPICE_USERINIT_DIR at it, and every ngspice that a bench starts inherits that.
    """
    path = environment_file("SPICE_USERINIT_DIR") / ".spiceinit"
    if not path.is_file() or "ngbehavior=hsa" not in path.read_text().replace(" ", ""):
        raise SimulationError(f"{path} is missing or does not set ngbehavior=hsa")
    return path


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def corner():
    return os.environ["SIGNOFF_CORNER"]


def temperature():
    return float(os.environ["SIGNOFF_TEMP"])


def deck_head(title, with_cells=True, parents=()):
    """Title, models and cells for a bench deck."""
    lines = [f"* {title}", f'.include "{environment_file("SIGNOFF_HEADER")}"']
    if with_cells:
        lines.append(f'.include "{environment_file("SIGNOFF_NETLIST")}"')
    lines += [f'.include "{ROOT / "analog" / (parent + ".sp")}"' for parent in parents]
    return "\n".join(lines) + "\n"


def models():
    """Include lines of the corner's models and of the cells under test."""
    return [f'.include "{environment_file("SIGNOFF_HEADER")}"', f'.include "{environment_file("SIGNOFF_NETLIST")}"']


# An include line of a deck, with its path in quotes or bare
INCLUDE = re.compile(r'^(\s*\.include\s+)("([^"]+)"|(\S+))(.*)$', re.IGNORECASE | re.MULTILINE)


def deck_text(deck):
    """A deck's text for a run folder, its includes of repository files made absolute.

    A deck names a file of the repository by a path relative to itself with a folder part
    ("../analog/output_chain.sp"), and a file written into the run folder by its bare name
    ("quadrature.inc"). Only the former are resolved, against the deck's own folder.
    """
    deck = Path(deck).resolve()

    def resolve(match):
        path = match[3] or match[4]
        if Path(path).is_absolute() or "/" not in path or "$" in path:
            return match[0]
        target = (deck.parent / path).resolve()
        if not target.is_file():
            raise SimulationError(f"{deck.name} includes {path}, which is not {target}")
        return f'{match[1]}"{target}"{match[5]}'
    return INCLUDE.sub(resolve, deck.read_text())


def run_plain(deck, setting, folder, minutes=60):
    """Run a plain deck in its own folder beside the include it reads (its name with .inc); return the log."""
    deck = Path(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(deck_text(deck))
    (folder / f"{deck.stem}.inc").write_text(setting)
    return run_deck(folder, deck.name, minutes)


def run(deck, name, minutes=60):
    """Write a deck into the run folder, run it in batch mode and return its log; raise on any error."""
    folder = run_folder()
    (folder / f"{name}.sp").write_text(deck)
    return run_deck(folder, f"{name}.sp", minutes)


def run_deck(folder, deck, minutes=60):
    """Run a deck that lies in `folder` in batch mode there and return its log text; raise on any error."""
    folder = Path(folder)
    name = Path(deck).stem
    log_path = folder / f"{name}.log"
    print(f"{folder.name}/{name}: ngspice started", flush=True)
    start = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    print(f"{folder.name}/{name}: ngspice finished in {time.time() - start:.0f} s", flush=True)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log_path}")
    log_checked, reversals, largest = time_reversals(log)
    if reversals:
        print(f"{folder.name}/{name}: {reversals} time reversals of the co-simulation, "
              f"at most {largest * 1e12:.2f} ps", flush=True)
    fatal = FATAL.search(log_checked)
    if fatal:
        line = log_checked[log_checked.rfind("\n", 0, fatal.start()) + 1:log_checked.find("\n", fatal.end())]
        raise SimulationError(f"{name}: {line.strip()}; see {log_path}")
    return log


def usage(log):
    """CPU seconds and accepted time points of the transient in a log that ran 'rusage all'."""
    seconds = re.search(r"Transient analysis time \(seconds\) = (\S+)", log) or re.search(
        r"Total analysis time \(seconds\) = (\S+)", log)
    points = re.search(r"Accepted timepoints = (\d+)", log)
    if not seconds or not points:
        raise SimulationError("the log has no rusage figures")
    return float(seconds[1]), int(points[1])


def printed(log, names):
    """Values that ngspice's print wrote as 'name = value', each exactly once in the log."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if len(found) != 1:
            raise SimulationError(f"{name}: {len(found)} printed values in the log, one expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SimulationError(f"{name}: garbled value {found[0]!r}") from None
    return values


def figure(name, value):
    """Print one figure as the sign-off tool reads it."""
    if value is None or value != value:
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)
