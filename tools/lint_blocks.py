#!/usr/bin/env python3
"""Netlist rules for the analog blocks."""
import re
import sys
from pathlib import Path

PORTS = {
    "bias": "VDD VSS en nbias pbias iref_cp vlo vmid vhi vvar",
    "coil": "a b sub",
    "vco": "VDD VSS vtune band0 band1 band2 band3 outp outn pbias vvar",
    "track": "VDD VSS vctrl vmid vpark vtrack hold freeze range",
    "cml_div2": "VDD VSS inp inn outp outn nbias",
    "cml_quad_div2": "VDD VSS inp inn ip in qp qn nbias",
    "cml2cmos": "VDD VSS inp inn out nbias",
    "div23": "VDD VSS clk p modin out modout",
    "mmd": "VDD VSS clk m0 m1 m2 m3 out",
    "pfd": "VDD VSS ref fb up upb dn dnb",
    "cp": "VDD VSS up upb dn dnb iref trim0 trim1 trim2 trim3 trim4 en fast vctrl",
    "vforce": "VDD VSS vctrl vlo vmid vhi sel0 sel1",
    "loop_filter": "vctrl vtune VSS",
    "abalun": "VDD VSS ref_clk clk_i clk_q clk_ib clk_qb div_clk mon_clk band0 band1 band2 band3 "
              "trim0 trim1 trim2 trim3 trim4 m0 m1 m2 m3 cp_en cp_fast vsel0 vsel1 en lp ln",
    "tank_load": "VDD VSS lp ln half_p half_n ip in qp qn nbias",
    "phase_buffers": "VDD VSS ip in qp qn clk_i clk_q clk_ib clk_qb nbias",
    "monitor_divider": "VDD VSS clk out",
}
IDEAL_ALLOWED = {"coil"}
# Parent levels, never cells, may include a file of their own folder by its bare name
PARENT_INCLUDES = {"abalun": {"output_chain.sp"}}
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?$', re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def check(path):
    problems = []
    lines = logical_lines(path.read_text())
    own = {line.split()[1] for line in lines if line.lower().startswith(".subckt")}
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            ports = " ".join(word for word in words[2:] if "=" not in word)
            if name in PORTS and ports != PORTS[name]:
                problems.append(f"{name}: ports '{ports}', expected '{PORTS[name]}'")
        elif head.startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1]
            params = {word.split("=")[0].lower() for word in words if "=" in word}
            if "fet_01v8" in model and not set(JUNCTIONS) <= params:
                problems.append(f"{words[0]}: junction areas missing")
            if (model in own or model in PORTS) and "m" in params:
                problems.append(f"{words[0]}: m= on an own subcircuit")
        elif head == ".include" and path.stem in PARENT_INCLUDES:
            match = INCLUDE.match(line)
            name = match[1] if match else ""
            if name not in PARENT_INCLUDES[path.stem] or not (path.parent / name).is_file():
                problems.append(f"{line}: only {', '.join(sorted(PARENT_INCLUDES[path.stem]))} "
                                "of this folder may be included")
        elif head[0] in "lbegfhvirsw" or head.startswith((".lib", ".include", ".temp")):
            if path.stem not in IDEAL_ALLOWED:
                problems.append(f"{words[0]}: not allowed inside a block")
    if not own:
        problems.append("no subcircuit")
    return problems


def main(paths):
    failed = 0
    for path in map(Path, paths):
        problems = check(path)
        print(f"lint {path}: {'ok' if not problems else 'FAIL'}")
        for problem in problems:
            print(f"  {problem}")
        failed += bool(problems)
    if not paths:
        print("lint: no blocks given")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
