"""ngspice runs for the command benches."""
import os
import re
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


class SimulationError(RuntimeError):
    pass


def environment_file(name):
    """A path that the sign-off tool gives through the environment."""
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    path = Path(value)
    if not path.exists():
        raise SimulationError(f"{name} names {path}, which does not exist")
    return path


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def corner():
    return os.environ["SIGNOFF_CORNER"]


def deck_head(title, with_cells=True, parents=()):
    """Title, models and cells for a bench deck."""
    lines = [f"* {title}", f'.include "{environment_file("SIGNOFF_HEADER")}"']
    if with_cells:
        lines.append(f'.include "{environment_file("SIGNOFF_NETLIST")}"')
    lines += [f'.include "{ROOT / "analog" / (parent + ".sp")}"' for parent in parents]
    return "\n".join(lines) + "\n"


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
    fatal = FATAL.search(log)
    if fatal:
        line = log[log.rfind("\n", 0, fatal.start()) + 1:log.find("\n", fatal.end())]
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


def figure(name, value):
    """Print one figure as the sign-off tool reads it."""
    if value is None or value != value:
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)
