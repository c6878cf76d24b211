"""Pump bypass (cp_fast) of the calibrator RTL."""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "cases" / "rtl_fast_tb.sv"
FAST_WAIT = 1024
SAMPLE = re.compile(r"^sample (\S+) trim=(\S+) cp_fast=(\S+) cp_en=(\S+)$")
MARK = re.compile(r"^mark (\w+) (\d+)$")


class TraceError(ValueError):
    pass


def compile_calibrator(rtl, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "fast.vvp"
    print(f"compiling {rtl / 'calibrator.sv'} with {TESTBENCH.name} into {folder}")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl / "calibrator.sv"),
                            str(TESTBENCH)], capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return image


def simulate(image):
    print(f"running {image.name}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or "ERROR" in result.stdout:
        pytest.fail(f"bypass testbench failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def read_trace(text):
    """Samples as {cycle: (trim, cp_fast, cp_en)} for every cycle up to the end mark, and the marks."""
    changes, marks = [], {}
    for line in text.splitlines():
        if match := SAMPLE.match(line):
            fields = match.groups()
            if not all(re.fullmatch(r"\d+", field) for field in fields[:2]) or not all(
                    field in ("0", "1") for field in fields[2:]):
                raise TraceError(f"unknown or garbled sample: {line}")
            changes.append(tuple(int(field) for field in fields))
        elif match := MARK.match(line):
            marks[match.group(1)] = int(match.group(2))
        elif line.startswith(("sample", "mark")):
            raise TraceError(f"garbled line: {line}")
    if not changes or "end" not in marks:
        raise TraceError("the trace has no samples or no end mark")
    cycles = [change[0] for change in changes]
    if cycles != sorted(set(cycles)) or cycles[-1] > marks["end"]:
        raise TraceError("samples out of order or past the end mark")

    # Hold each sample until the next change
    samples, index = {}, 0
    for cycle in range(cycles[0], marks["end"] + 1):
        while index + 1 < len(changes) and changes[index + 1][0] <= cycle:
            index += 1
        samples[cycle] = changes[index][1:]
    return samples, marks


def bypass_errors(samples, wait=FAST_WAIT):
    """Cycles where cp_fast breaks its rule, and each fall with the event that it ends.

    cp_fast must be 1 whenever the loop was open on the cycle before (reset included), and for
    exactly `wait` cycles from the edge that closed the loop or last moved the trim while closed,
    then 0. It may rise one cycle after such a trim move or after the loop opens.
    """
    errors, falls = [], []
    event = None
    first = min(samples)
    for cycle in sorted(samples):
        trim, fast, closed = samples[cycle]
        before = samples.get(cycle - 1)
        if before is None or not before[2]:
            if closed:
                event = ("load", cycle)
            if not fast:
                errors.append(f"cp_fast low at cycle {cycle} with the loop open before it")
        elif closed:
            if trim != before[0]:
                event = ("trim", cycle)
            age = cycle - event[1]
            if age < wait and not fast and not (event[0] == "trim" and age == 0):
                errors.append(f"cp_fast low {age} cycles after the {event[0]} at cycle {event[1]}")
            if age >= wait and fast:
                errors.append(f"cp_fast high {age} cycles after the {event[0]} at cycle {event[1]}")
        if cycle > first and before[1] and not fast and event is not None:
            falls.append((event[0], event[1], cycle))
    return errors, falls


def within(falls, marks, first, last):
    return [fall for fall in falls if marks[first] <= fall[2] < marks[last]]


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    image = compile_calibrator(ROOT / "rtl", tmp_path_factory.mktemp("fast"))
    samples, marks = read_trace(simulate(image))
    print(f"marks {marks}")
    return samples, marks


def test_bypass_through_calibration(trace):
    samples, marks = trace
    errors, falls = bypass_errors(samples)
    assert errors == []
    print(f"falls {falls}")

    # High from reset through each calibration, low exactly FAST_WAIT cycles after the load
    loads = within(falls, marks, "calibrate", "fail")
    assert all(samples[cycle][1] for cycle in range(min(samples), loads[0][2]))
    assert [kind for kind, _, _ in loads] == ["load", "load"]
    assert all(fall - load == FAST_WAIT for _, load, fall in loads)
    assert all(samples[load - 1][1] and not samples[load - 1][2] for _, load, _ in loads)

    # A failed calibration keeps the bypass closed
    assert within(falls, marks, "fail", "manual") == []
    assert all(samples[cycle][1] for cycle in range(marks["fail"] + 4, marks["manual"]))


def test_bypass_after_manual_trim(trace):
    samples, marks = trace
    errors, falls = bypass_errors(samples)
    assert errors == []

    # The load by hand, then two trim moves of which only the last ends the bypass
    moves = [cycle for cycle in range(marks["trim"], marks["band"]) if samples[cycle][0] != samples[cycle - 1][0]]
    assert len(moves) == 2 and moves[1] - moves[0] == 300
    assert not samples[moves[0]][1] and samples[moves[0] + 1][1], "cp_fast must rise one cycle after the move"
    manual = within(falls, marks, "manual", "end")
    assert [(kind, start) for kind, start, _ in manual] == [("load", manual[0][1]), ("trim", moves[1])]
    assert all(fall - start == FAST_WAIT for _, start, fall in manual)

    # The band alone leaves the bypass open
    assert not any(samples[cycle][1] for cycle in range(marks["band"], marks["end"] + 1))


@pytest.mark.parametrize("kind,shift", [("load", -1), ("load", 1), ("trim", -1), ("trim", 1)])
def test_check_catches_a_fall_one_cycle_off(trace, kind, shift):
    samples, _ = trace
    _, falls = bypass_errors(samples)
    _, start, fall = next(item for item in falls if item[0] == kind)
    moved = dict(samples)
    trim, _, closed = moved[fall]
    if shift < 0:
        moved[fall - 1] = (trim, 0, closed)
    else:
        moved[fall] = (trim, 1, closed)
    errors, _ = bypass_errors(moved)
    print(errors)
    assert errors, f"a fall {shift:+d} cycle from the {kind} at {start} passed"


def broken_copy(folder, old, new):
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / "calibrator.sv"
    text = path.read_text()
    for before, after in zip(old, new):
        assert text.count(before) == 1, f"{before!r} is not once in calibrator.sv"
        text = text.replace(before, after)
    path.write_text(text)
    return rtl


RELOAD_LOAD = "fast_count <= FAST_BITS'(FAST_WAIT - 1);"
RELOAD_TRIM = "fast_count <= FAST_BITS'(FAST_WAIT - 2);"
SET_FAST = "cp_fast <= !loaded || trim_moved || fast_count != 0;"


@pytest.mark.parametrize("name,old,new", [
    ("early after the load", [RELOAD_LOAD], [RELOAD_LOAD.replace("- 1", "- 2")]),
    ("late after a trim move", [RELOAD_TRIM], [RELOAD_TRIM.replace("- 2", "- 1")]),
    ("early after a trim move", [RELOAD_TRIM], [RELOAD_TRIM.replace("- 2", "- 3")]),
    ("low out of reset", ["cp_fast <= 1'b1;"], ["cp_fast <= 1'b0;"]),
    ("inverted", [SET_FAST], [SET_FAST.replace("<= ", "<= !(").replace(";", ");")]),
    ("blind to trim moves", [SET_FAST, RELOAD_TRIM], [SET_FAST.replace("trim_moved", "1'b0"),
                                                      RELOAD_TRIM.replace("(FAST_WAIT - 2)", "(fast_count)")]),
])
def test_broken_bypass_is_caught(tmp_path, name, old, new):
    image = compile_calibrator(broken_copy(tmp_path, old, new), tmp_path / "run")
    samples, _ = read_trace(simulate(image))
    errors, _ = bypass_errors(samples)
    print(name, errors[:4])
    assert errors, f"a bypass {name} passed"


@pytest.mark.parametrize("text", [
    "",
    "sample 1 trim=16 cp_fast=1 cp_en=0\n",
    "sample 1 trim=16 cp_fast=x cp_en=0\nmark end 4\n",
    "sample 1 trim=16 cp_fast=1\nmark end 4\n",
    "sample 5 trim=16 cp_fast=1 cp_en=0\nsample 3 trim=16 cp_fast=1 cp_en=0\nmark end 8\n",
])
def test_missing_or_garbled_trace_fails(text):
    with pytest.raises(TraceError):
        read_trace(text)


def flop_driving(rtl, folder, port="cp_fast"):
    """The cell type that drives a port of the calibrator after Yosys synthesis."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    netlist = folder / "calibrator.json"
    print(f"synthesising {rtl / 'calibrator.sv'}")
    result = subprocess.run(["yosys", "-q", "-p", f"read_slang {rtl / 'calibrator.sv'} --top calibrator; "
                             f"synth -top calibrator -flatten; write_json {netlist}"],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"yosys failed:\n{result.stdout}{result.stderr}")
    module = json.loads(netlist.read_text())["modules"]["calibrator"]
    bits = module["ports"][port]["bits"]
    assert len(bits) == 1
    drivers = [cell["type"] for cell in module["cells"].values()
               for pin, direction in cell["port_directions"].items()
               if direction == "output" and cell["connections"][pin] == bits]
    assert len(drivers) == 1, f"{port} has drivers {drivers}"
    return drivers[0]


def test_cp_fast_is_a_flop_set_by_reset(tmp_path):
    # An active-low asynchronous set, so the output comes out of reset high without a glitch
    assert flop_driving(ROOT / "rtl", tmp_path) == "$_DFF_PN1_"


def test_combinational_cp_fast_is_caught(tmp_path):
    rtl = broken_copy(tmp_path, ["            cp_fast <= 1'b1;\n", f"            {SET_FAST}\n", "\nendmodule"],
                      ["", "", f"\n    assign cp_fast = {SET_FAST.split('<= ')[1]}\nendmodule"])
    assert flop_driving(rtl, tmp_path) != "$_DFF_PN1_"
