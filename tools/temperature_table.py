# Temperature change table
import argparse
import json
import re
import sys
from pathlib import Path

ROWS = ("lock", "bandwidth", "margin", "matching")
ROW_NAMES = {"lock": "lock (0.50 to 1.20 V)", "bandwidth": "bandwidth (375 to 625 kHz)",
             "margin": "phase margin (at least 50 deg)", "matching": "UP/DN matching (1 %)"}
CPU = re.compile(r"^# bench CPU time (\S+) s", re.M)


class RunError(ValueError):
    pass


def read_run(folder):
    """The bench's summary and CPU time from one signoff sim output folder."""
    folder = Path(folder)
    found = sorted(folder.glob("spec/temperature/*/temperature.json"))
    if len(found) != 1:
        raise RunError(f"{folder}: {len(found)} temperature summaries, one expected")
    try:
        run = json.loads(found[0].read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{found[0]}: garbled summary: {error}") from None
    for key in ("corner", "vdd", "calibrated_c", "vmid_v", "cases", "directions"):
        if key not in run:
            raise RunError(f"{found[0]}: no {key}")
    if len(run["cases"]) != 2 or any("lock_v" not in case or "band" not in case for case in run["cases"]):
        raise RunError(f"{found[0]}: two calibrated cases with their lock voltage expected")
    for name in ("warmer", "cooler"):
        direction = run["directions"].get(name)
        if direction is None:
            raise RunError(f"{found[0]}: no {name} result")
        if "premise" not in direction:
            if not isinstance(direction.get("held_k"), (int, float)):
                raise RunError(f"{found[0]}: {name} has no held change")
            if direction.get("failed_k") is not None and not set(direction.get("rows", [])) <= set(ROWS):
                raise RunError(f"{found[0]}: {name} names an unknown row: {direction.get('rows')}")
            if direction.get("failed_k") is not None and not (direction.get("rows") and direction.get("bands")):
                raise RunError(f"{found[0]}: {name} failed without naming a row and a band")
    log = found[0].parent / "command.log"
    cpu = CPU.findall(log.read_text()) if log.is_file() else []
    if len(cpu) != 1:
        raise RunError(f"{log}: {len(cpu)} CPU time lines, one expected")
    run["cpu_s"] = float(cpu[0])
    run["folder"] = str(folder)
    return run


def change_text(direction, calibrated, sign):
    """One direction's result in words for the table."""
    if "premise" in direction:
        return f"undecided, premise failed: {direction['premise']}"
    held, failed = direction["held_k"], direction.get("failed_k")
    if failed is None:
        end = calibrated + sign * held
        return f"every row holds to {end:g} °C ({held:g} K), the end of the range" if held else \
            "none, the calibration temperature is the end of the range"
    rows = ", ".join(ROW_NAMES[row] for row in direction["rows"])
    bands = " and ".join(str(band) for band in direction.get("bands", []))
    return f"holds {held:g} K, band {bands} leaves {rows} at {failed:g} K"


def held_changes(runs):
    """Smallest change held over every run and direction, with the run and direction that set it."""
    worst = None
    for run in runs:
        for name, direction in run["directions"].items():
            if "premise" in direction or direction.get("failed_k") is None:
                continue
            if worst is None or direction["held_k"] < worst[0]:
                worst = (direction["held_k"], run, name)
    return worst


def extremes(runs):
    """Largest UP/DN mismatch and smallest margin over the stepped lock points inside the window, and their count."""
    points = [point for run in runs for direction in run["directions"].values()
              for point in direction.get("points", []) if "matching" in point]
    if not points:
        return None
    return max(point["matching"] for point in points), min(point["margin"] for point in points), len(points)


def cell(text):
    return f"     - {text}"


def table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 8 6 8 20 20 20 6 12", "",
             "   * - Corner", cell("VDD (V)"), cell("Calibrated at (°C)"),
             cell("Worst lock points (band: V, from vmid)"), cell("Warmer"), cell("Cooler"), cell("CPU (s)"),
             cell("Run")]
    for run in runs:
        locks = "; ".join(f"{case['band']}: {case['lock_v']:.3f} V ({(case['lock_v'] - run['vmid_v']) * 1e3:+.0f} mV)"
                          for case in run["cases"])
        lines += [f"   * - {run['corner']}", cell(f"{run['vdd']:.2f}"), cell(f"{run['calibrated_c']:g}"), cell(locks),
                  cell(change_text(run["directions"]["warmer"], run["calibrated_c"], 1)),
                  cell(change_text(run["directions"]["cooler"], run["calibrated_c"], -1)),
                  cell(f"{run['cpu_s']:.0f}"), cell(f"``{run['folder']}``")]
    return lines


def document(runs, missing):
    worst = held_changes(runs)
    undecided = [f"{run['corner']} at {run['vdd']:.2f} V ({name})" for run in runs
                 for name, direction in run["directions"].items() if "premise" in direction]
    total = sum(run["cpu_s"] for run in runs)
    lines = [".. Generated by tools/temperature_table.py from the runs of make temperature; do not edit.",
             ".. Runs: " + ", ".join(run["folder"] for run in runs), "",
             "Temperature change after calibration", "====================================", "",
             "The band search and the pump trim are run once, at start-up. A DRAM PHY cannot stop its clock",
             "to recalibrate, and the IP has no tracker, so the oscillator's fixed-band drift moves the",
             "lock point along the band as the die's temperature changes. This page gives the temperature",
             "change after which you must recalibrate the IP.", "",
             "How it was measured", "-------------------", "",
             "``make temperature`` runs ``benches/temperature.py`` at tt, ss_hot and ff_cold, each at 1.71 V",
             "and at 1.89 V. Each run calibrates at the corner's temperature with the calibrator's own band",
             "search and trim (``model/calibration.py``) on monitor counts taken from the oscillator. The",
             "lock point lies furthest from vmid at a word where the search turns from one band to the next,",
             "or at an end of the 3.12 to 3.28 GHz range. The run calibrates for every such word, estimates",
             "each lock voltage from the band's frequencies at vlo, vmid and vhi, and keeps the word with the",
             "lock point furthest below vmid and the one furthest above it. The temperature is then",
             "stepped away from the calibration temperature by 1, 2, 4, 8 and 16 K and onwards by doubling",
             "to the end of the -40 to 125 °C range, in each direction, until a row is left, and the change",
             "is bisected to 0.5 K.", "",
             "At each temperature the bench finds the lock voltage and the local Kvco from two oscillator",
             "runs 40 mV apart around it. A lock point is lost when it leaves the pump's window of 0.50 to",
             "1.20 V, and such a lock voltage is extended from the runs at the window's edge. Otherwise the",
             "pump deck's operating points give UP and DN at that vctrl, temperature",
             "and trim, and ``model/loop.py`` gives the bandwidth and phase margin from the UP current, the",
             "local Kvco and the filter fitted to its impedance at that temperature. The trim, the ratio N",
             "and the oscillator's tuning step response (measured at the calibration temperature) are held",
             "at their calibration values.", "",
             "The oscillator deck contains the bias block, the coil, the first and the quadrature divider",
             "and the 15 fF wire estimate on each coil end, so the tank is loaded as ``analog/output_chain.sp``",
             "loads it in the IP, with vtune driven by an ideal source. A level whose bias nodes move by more",
             "than 2 mV in its window is held again from the tank's start, and one that still moves leaves",
             "its direction undecided. The dividers are the merged extractions of their",
             "layouts, and every other block is its schematic. The bandwidth and margin come from the",
             "model, the lock voltages, Kvco and pump currents from these transistor runs.", "",
             "Results", "-------", ""]
    lines += table(runs)
    lines += [""]
    if missing:
        lines += ["These runs left no summary, so their corner and supply are not in the table: "
                  + "; ".join(missing) + ".", ""]
    if undecided:
        lines += ["The oscillator did not settle inside a hold window in " + "; ".join(undecided)
                  + ", so that direction is undecided there.", ""]
    found = extremes(runs)
    if found:
        mismatch, margin, count = found
        lines += [f"Over the {count} lock points inside the window at the temperatures stepped to, UP and DN",
                  f"matched within {mismatch * 100:.2f} % and the phase margin was at least {margin:.1f}°.", ""]
    lines += ["Recalibration", "-------------", ""]
    if worst is None:
        lines += ["No run left a row, so the table sets no limit on the temperature change.", ""]
    else:
        held, run, name = worst
        lines += [f"Recalibrate the IP after its die temperature has moved more than {held:g} K from the",
                  "temperature of its last calibration, either way. That is the smallest change held over",
                  f"the runs above, set by {run['corner']} at {run['vdd']:.2f} V when the die becomes {name}.", ""]
    lines += [f"The {len(runs)} {'run' if len(runs) == 1 else 'runs'} took {total / 60:.1f} CPU-minutes in all.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the temperature page from the runs of make temperature")
    parser.add_argument("folders", nargs="+")
    arguments = parser.parse_args()
    runs, missing = [], []
    for folder in arguments.folders:
        try:
            runs.append(read_run(folder))
            print(f"read {folder}", file=sys.stderr)
        except RunError as error:
            print(f"no result: {error}", file=sys.stderr)
            missing.append(str(error))
    if not runs:
        print("no run has a summary", file=sys.stderr)
        return 1
    sys.stdout.write(document(runs, missing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
