# Datasheet tables from a sign-off run
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]
CONFIGURATIONS = {
    "abalun": ["signoff/abalun.limits.toml", "signoff/abalun.toml"],
    "cml_div2": ["signoff/cml_div2.limits.toml"],
    "cml_quad_div2": ["signoff/cml_quad_div2.limits.toml"],
}

# Short parameter names for the datasheet, by configuration and row
TITLES = {
    ("abalun", "lock_typical"): "Frequency error over the last µs after a 100 ps reference step",
    ("abalun", "hold_typical"): "Peak-to-peak TIE of clk_i over the last µs",
    ("abalun", "settle_typical"): "Settling after the 100 ps reference step, to within 25 ps",
    ("abalun", "agreement"): "Model against transistors on the step response",
    ("abalun", "settle"): "Frequency error at the end of the settling run",
    ("abalun", "settle_time"): "Settling time from 50 mV off lock",
    ("abalun", "incycle_count"): "Count error over ten divider cycles in lock",
    ("abalun", "incycle_correction"): "Correction ratio, reference early less late",
    ("abalun", "power"): "Analog supply power in lock, outputs loaded",
    ("abalun", "bandwidth"): "Loop bandwidth (open-loop unity-gain frequency) after trim, every lock point",
    ("abalun", "phase_margin"): "Phase margin after trim, every lock point",
    ("abalun", "jitter"): "Integrated jitter at 800 MHz, 10 kHz to 50 MHz",
    ("abalun", "jitter_stretch"): "Integrated jitter, stretch goal",
    ("abalun", "frac_spur"): "Worst fractional spur at 800 MHz",
    ("abalun", "monitor"): "Monitor reading against the locked frequency",
    ("abalun", "range_low"): "Lowest band at 0.50 V",
    ("abalun", "range_high"): "Highest band at 1.20 V",
    ("abalun", "band_overlap"): "Overlap of adjacent bands",
    ("abalun", "ref_spur"): "Reference spur at the oscillator",
    ("abalun", "logic_bench"): "Logic bench failures",
    ("abalun", "logic_cases"): "Logic bench cases",
    ("abalun", "reset"): "Unknown outputs after reset",
    ("abalun", "slack"): "Worst setup and hold slack, slow and fast Liberty, 5 % derate",
    ("abalun", "route"): "Routing, DRC and antenna violations of the logic",
    ("abalun", "logic_power"): "Logic power at 100 MHz",
    ("abalun", "quadrature"): "Quadrature spacing under mismatch",
    ("abalun", "duty"): "Duty cycle under mismatch",
    ("abalun", "quadrature_corners"): "Quadrature spacing without mismatch",
    ("abalun", "duty_corners"): "Duty cycle without mismatch",
    ("abalun", "quadrature_sigma_iq"): "σ of the spacing clk_i to clk_q",
    ("abalun", "quadrature_sigma_qib"): "σ of the spacing clk_q to clk_ib",
    ("abalun", "quadrature_sigma_ibqb"): "σ of the spacing clk_ib to clk_qb",
    ("abalun", "quadrature_sigma_qbi"): "σ of the spacing clk_qb to clk_i",
    ("abalun", "track_gm"): "Tracker transconductance",
    ("abalun", "track_offset"): "Tracker offset, vctrl less vmid",
    ("abalun", "track_bottom"): "Tracker's lowest vtrack at vctrl 0.50 V",
    ("abalun", "track_headroom"): "VDD less the tracker's highest vtrack at vctrl 1.20 V",
    ("abalun", "track_hold_step"): "vtrack step as hold falls",
    ("abalun", "track_freeze_step"): "vtrack step at freeze",
    ("abalun", "track_freeze_drift"): "vtrack drift while frozen",
    ("abalun", "track_park_noise"): "Noise on the parked vtrack above 500 kHz",
    ("abalun", "track_power"): "Tracker power",
    ("abalun", "monitor_band"): "Band chosen by the logic less the model's band",
    ("abalun", "monitor_trim"): "Trim chosen by the logic less the model's trim",
    ("abalun", "monitor_cal_fail"): "Calibration failures inside the range",
    ("cml_div2", "divide_range"): "Highest input the divide-by-2 follows",
    ("cml_quad_div2", "divide_range"): "Highest input the quadrature divider follows",
}

UNITS = {"us": "µs", "deg": "°", "uS": "µS", "uW": "µW", "nV/rtHz": "nV/√Hz"}
STATUS = {"pass": "met", "fail": "missed", "open": "open", "error": "not measured", "n/a": "n/a"}


class DatasheetError(ValueError):
    pass


def read_rows(configuration, files):
    """Every [[spec]] row of a configuration's files, in their order."""
    rows = []
    for name in files:
        try:
            text = (ROOT / name).read_text()
        except OSError as error:
            raise DatasheetError(f"cannot read {name}: {error}") from None
        rows += tomllib.loads(text).get("spec", [])
    for row in rows:
        if (configuration, row["name"]) not in TITLES:
            raise DatasheetError(f"{configuration}: row {row['name']} has no datasheet title")
    return rows


def read_values(path):
    """Figures by row from a run's values.csv: row -> [(where, value, unit)]."""
    values = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for number, line in enumerate(reader, start=2):
            if len(line) != 5:
                raise DatasheetError(f"{path}:{number}: {len(line)} fields, five expected")
            row, where, text, unit, _ = line
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: garbled value {text!r}") from None
            values.setdefault(row, []).append((where, value, unit))
    return values


def read_status(path):
    """Sign-off's status of each spec row and goal in a run's report.json."""
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    status = {}
    for check in ("spec", "goals"):
        if check not in report.get("checks", {}):
            raise DatasheetError(f"{path}: no {check} check")
        for item in report["checks"][check]["items"]:
            status[(check, item["name"])] = (item["status"], item["text"])
    return report["verdict"], status


def number(value):
    """Four significant digits, without a trailing point."""
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def span(values):
    low, high = min(values), max(values)
    if low == high:
        return number(low)
    return f"{number(low)} to {number(high)}"


def by_corner(entries):
    """The figures of one row in a column a corner; samples and σ go under their corner."""
    cells = {corner: [] for corner in CORNERS}
    samples = {corner: set() for corner in CORNERS}
    notes = {corner: "" for corner in CORNERS}
    for where, value, _ in entries:
        match = re.fullmatch(r"(\w+)(?: sample (\d+)|, sigma of (\d+) samples)?", where)
        if not match or match.group(1) not in cells:
            raise DatasheetError(f"unknown place {where!r}")
        corner = match.group(1)
        cells[corner].append(value)
        if match.group(2):
            notes[corner] = "samples"
            samples[corner].add(int(match.group(2)))
        elif match.group(3):
            notes[corner] = f"σ of {match.group(3)} samples"
    text = {}
    for corner in CORNERS:
        if not cells[corner]:
            text[corner] = ""
            continue
        text[corner] = span(cells[corner])
        if notes[corner] == "samples":
            text[corner] += f" ({len(samples[corner])} samples)"
        elif notes[corner]:
            text[corner] += f" ({notes[corner]})"
    return text


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}" if low != high else number(low)
    if low is not None:
        return f"≥ {number(low)}"
    if high is not None:
        return f"≤ {number(high)}"
    raise DatasheetError(f"row {row['name']} has no limit")


def source(row):
    """The row's bench and, where its description ends in one, the parenthesis that names its source."""
    bench = row["figure"].split(".")[0]
    match = re.search(r"\(([^()]*)\)\s*$", row.get("about", ""))
    return f"``{bench}``, {match.group(1)}" if match else f"``{bench}``"


def table_lines(configuration, rows, values, status):
    lines = []
    for row in rows:
        entries = values.get(row["name"], [])
        state, _ = status.get(("spec", row["name"]), ("error", ""))
        cells = by_corner(entries)
        if not entries and state == "pass":
            raise DatasheetError(f"{configuration}: row {row['name']} passed with no figure")
        shown = STATUS.get(state, state) if entries else "not measured"
        unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
        title = TITLES[(configuration, row["name"])] + (f" ({unit})" if unit else "")
        lines.append([title, limit(row), cells["tt"], cells["ss_hot"], cells["ff_cold"], source(row),
                      shown])
    return lines


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}".rstrip() for cell in line[1:]]
    return out


def write(run, label, output):
    run = Path(run)
    header = ["Parameter", "Limit", "tt", "ss_hot", "ff_cold", "Source", "Status"]
    lines, goals, verdicts = [], [], []
    for configuration, files in CONFIGURATIONS.items():
        folder = run / configuration
        verdict, status = read_status(folder / "report.json")
        values = read_values(folder / "spec" / "values.csv")
        verdicts.append(f"``{configuration}`` {verdict}")
        lines += table_lines(configuration, read_rows(configuration, files), values, status)

        # Add the goals, whose figure leads sign-off's text
        for (check, name), (state, text) in sorted(status.items()):
            if check != "goals":
                continue
            figure = re.match(r"^(-?[0-9.]+(?:e-?[0-9]+)?) (\S+)", text)
            value = f"{figure.group(1)} {figure.group(2)}" if figure and state in ("pass", "fail") else ""
            goals.append([f"Goal ``{name}``", "", value, "", "", "sum of its rows", STATUS.get(state, state)])

    parts = [f".. Generated by tools/datasheet.py from the sign-off run in {run} ({label}).",
             "   Do not edit; make datasheet regenerates it.", "",
             f"Sign-off verdicts of this run: {', '.join(verdicts)}.", ""]
    parts += list_table(header, lines + goals) + [""]
    Path(output).write_text("\n".join(parts))
    print(f"wrote {output} from {run}")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a sign-off run")
    parser.add_argument("run", help="folder holding one sign-off folder a configuration (build/signoff)")
    parser.add_argument("label", help="the run's name, as the datasheet cites it")
    parser.add_argument("output")
    arguments = parser.parse_args()
    try:
        write(arguments.run, arguments.label, arguments.output)
    except DatasheetError as error:
        print(f"datasheet error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
