"""Reset test of abalun_ctrl in Icarus."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402,F401  (prints the bench's CPU time)

TESTBENCH = ROOT / "benches" / "reset_tb.sv"
MODULES = ("sync", "regs", "freq_monitor", "calibrator", "lock_detect", "mash111", "abalun_ctrl")

# Samples that the testbench takes: four in reset, 400 idle, nine register reads
SAMPLES = 413

UNKNOWN = re.compile(r"^reset_tb: unknown_outputs (\d+)$", re.M)
TAKEN = re.compile(r"^reset_tb: samples (\d+)$", re.M)


class ResetTestError(RuntimeError):
    pass


def sources(rtl):
    """The logic's files in compile order; every one must exist."""
    files = [Path(rtl) / f"{name}.sv" for name in MODULES]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ResetTestError(f"missing RTL: {', '.join(missing)}")
    return files


def run(rtl, folder):
    """Compile and run the testbench; return the number of unknown output bits."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"

    # Compile the logic with its testbench
    print(f"# compiling {len(MODULES)} RTL files with {TESTBENCH.name} into {folder}", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources(rtl)), str(TESTBENCH)],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    # Run it and read the count
    print("# running the reset test", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired as error:
        raise ResetTestError("vvp timed out") from error
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith("reset_tb:"):
            print(f"# {line}")
    if result.returncode != 0:
        raise ResetTestError(f"vvp failed with code {result.returncode}:\n{result.stderr}")
    found, taken = UNKNOWN.findall(result.stdout), TAKEN.findall(result.stdout)
    if len(found) != 1 or len(taken) != 1:
        raise ResetTestError(f"the testbench printed no result:\n{result.stdout}{result.stderr}")
    if int(taken[0]) != SAMPLES:
        raise ResetTestError(f"the testbench took {taken[0]} samples, not {SAMPLES}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's sources")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    try:
        unknown = run(arguments.rtl, folder)
    except ResetTestError as error:
        print(f"reset bench error: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
