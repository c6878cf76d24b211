"""Logic bench: abalun_ctrl in Icarus around the edge model"""
import json
import os
import shutil
import sys
import time
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
for path in (ROOT, BENCHES):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import spice  # noqa: E402,F401  (prints the bench's CPU time)
from logic_tb import CASES  # noqa: E402

RTL = ROOT / "rtl"
TOP_SOURCES = ["sync.sv", "mash111.sv", "freq_monitor.sv", "lock_detect.sv", "calibrator.sv", "regs.sv",
               "abalun_ctrl.sv"]

# Short waits for the calibrator alone, whose counts come straight from a table
COUNTS_PATH_PARAMETERS = {"BIAS_WAIT": 16, "FORCE_WAIT": 8, "BAND_WAIT": 4}


class BenchError(RuntimeError):
    pass


def work_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    return ROOT / "build" / "logic"


def runner():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb's runner cannot be imported: {error}") from None
    return get_runner("icarus")


def simulate(toplevel, sources, parameters, names, work, results, extra_env=None):
    """Build one toplevel and run the named cases of logic_tb on it."""
    icarus = runner()
    build = work / toplevel
    print(f"logic: building {toplevel} in {build}", flush=True)
    try:
        icarus.build(sources=sources, hdl_toplevel=toplevel, build_dir=build, parameters=parameters,
                     timescale=("1ns", "1ps"), always=True)
    except Exception as error:  # noqa: BLE001
        raise BenchError(f"Icarus could not build {toplevel}: {error}") from None
    print(f"logic: running {len(names)} cases on {toplevel}", flush=True)
    env = {"ABALUN_RESULTS": str(results), **(extra_env or {})}
    try:
        icarus.test(test_module="logic_tb", hdl_toplevel=toplevel, build_dir=build, test_dir=build,
                    testcase=names, extra_env=env, results_xml=str(build / "results.xml"), seed=1)
    except (Exception, SystemExit) as error:  # noqa: BLE001
        raise BenchError(f"the simulation of {toplevel} stopped: {error}") from None


def read_results(path):
    found = {}
    if path.exists():
        for line in path.read_text().splitlines():
            entry = json.loads(line)
            found[entry["case"]] = entry
    return found


def main(selected):
    started = time.time()
    cases = [case for case in CASES if not selected or case.name in selected]
    unknown = set(selected) - {case.name for case in CASES}
    if unknown:
        raise SystemExit(f"logic: unknown cases {sorted(unknown)}")
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "cases.jsonl"
    results.unlink(missing_ok=True)

    # Run the whole logic, then the calibrator alone
    stopped = []
    top_sources = [RTL / name for name in TOP_SOURCES]
    groups = [("abalun_ctrl", top_sources, {}),
              ("calibrator", [RTL / "calibrator.sv"], COUNTS_PATH_PARAMETERS)]
    for toplevel, sources, parameters in groups:
        names = [case.name for case in cases if case.toplevel == toplevel]
        if not names:
            continue
        try:
            simulate(toplevel, sources, parameters, names, work, results)
        except BenchError as error:
            print(f"logic: {error}", flush=True)
            stopped.append(toplevel)

    # Count every case without a passing record as failed
    found = read_results(results)
    failures = 0
    for case in cases:
        entry = found.get(case.name)
        if entry is None:
            failures += 1
            print(f"logic: {case.name} FAIL (did not run)", flush=True)
        elif not entry["passed"]:
            failures += 1
            print(f"logic: {case.name} FAIL ({entry['seconds']} s): {entry['detail']}", flush=True)
        else:
            print(f"logic: {case.name} PASS ({entry['seconds']} s)", flush=True)
    print(f"logic: {len(cases)} cases in {time.time() - started:.0f} s", flush=True)
    print(f"cases = {len(cases)}", flush=True)
    print(f"failures = {failures}", flush=True)
    return 1 if stopped else 0


if __name__ == "__main__":
    # Names on the command line run only those cases
    sys.exit(main(sys.argv[1:]))
