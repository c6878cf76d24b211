# Known answers of the finger merge of the drawn dividers

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "merge_fingers"
NFET = "sky130_fd_pr__nfet_01v8"
SCHEMATIC = "* cell\n.subckt cell VDD VSS a b g\nXM1 a g b VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2\n.ends cell\n"


def extraction(*lines, ports="VSS a b g VDD"):
    return "\n".join(["* NGSPICE file created from cell_flat.ext", "", f".subckt cell_flat {ports}",
                      *lines, ".ends", ""])


def finger(name, drain, gate, source, bulk="VSS", ad=0.66, pd=4.33, as_=1.24, ps=8.62, w=4, l=0.15, model=NFET):
    return f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}"


def run(tmp_path, text, schematic=SCHEMATIC):
    """Merge text through the command line; its exit code and the written netlist."""
    fingers, source, output = tmp_path / "cell.fingers.spice", tmp_path / "cell.sp", tmp_path / "cell.merged.spice"
    fingers.write_text(text)
    source.write_text(schematic)
    code = merge_fingers.main(["cell", str(fingers), str(source), str(output)])
    return code, output.read_text() if output.exists() else None


def devices(text):
    """Element lines of a netlist, by name, as (nodes and model, parameters)."""
    found = {}
    for line in text.splitlines():
        if line and line[0] in "XC":
            words = line.split()
            found[words[0]] = ([word for word in words[1:] if "=" not in word],
                               {key.lower(): float(value) for key, _, value in
                                (word.partition("=") for word in words[1:] if "=" in word)})
    return found


def node_totals(text):
    """Junction area and perimeter on each node, as ngspice sees them (ad, as, pd, ps times M)."""
    totals = {}
    for nodes, values in devices(text).values():
        if len(nodes) != 5:
            continue
        drain, _, source, _ = nodes[:4]
        count = values.get("m", 1)
        for key, node in (("ad", drain), ("pd", drain), ("as", source), ("ps", source)):
            totals[node, key[0]] = totals.get((node, key[0]), 0) + values[key] * count
    return totals


def test_two_fingers_either_way_round_become_one_device(tmp_path):
    print("two fingers of unequal areas, drain and source swapped on the second")
    text = (CASES / "two_fingers.spice").read_text()
    code, merged = run(tmp_path, text)
    assert code == 0
    print(merged)
    assert ".subckt cell VDD VSS a b g" in merged
    assert merged.rstrip().endswith(".ends cell")
    found = devices(merged)
    assert set(found) == {"X0", "C0"}
    nodes, values = found["X0"]
    assert nodes == ["a", "g", "b", "VSS", NFET]
    assert values["m"] == 2 and values["mult"] == 2
    assert values["w"] == 4 and values["l"] == 0.15

    # Each node keeps its summed area and perimeter once ngspice multiplies by M
    assert values["ad"] * 2 == pytest.approx(0.5 + 0.4)
    assert values["pd"] * 2 == pytest.approx(3 + 2)
    assert values["as"] * 2 == pytest.approx(1.2 + 0.9)
    assert values["ps"] * 2 == pytest.approx(7 + 5)
    assert node_totals(merged) == pytest.approx(node_totals(text))
    assert "C0 a VSS 1.5f" in merged.splitlines()


def test_many_fingers_keep_every_node_total(tmp_path):
    print("nine tail fingers between b and VSS, alternating, with end strips of their own size")
    lines = [finger(f"X{n}", *(("b", "g", "VSS") if n % 2 else ("VSS", "g", "b")),
                    ad=0.725 * (1 + n % 3), pd=5.29 + n, as_=0.725, ps=5.29, w=5, l=0.5) for n in range(9)]
    code, merged = run(tmp_path, extraction(*lines))
    assert code == 0
    (nodes, values), = devices(merged).values()
    assert values["m"] == 9 and values["mult"] == 9
    assert node_totals(merged) == pytest.approx(node_totals(extraction(*lines)))


@pytest.mark.parametrize("change", [
    {"w": 2}, {"l": 0.5}, {"gate": "VDD"}, {"bulk": "VDD"}, {"source": "VDD"},
    {"model": "sky130_fd_pr__nfet_01v8_lvt"},
])
def test_fingers_that_differ_stay_apart(tmp_path, change):
    print(f"second finger changed by {change}")
    first = finger("X0", "a", "g", "b")
    second = finger("X1", "a", change.get("gate", "g"), change.get("source", "b"),
                    bulk=change.get("bulk", "VSS"), w=change.get("w", 4), l=change.get("l", 0.15),
                    model=change.get("model", NFET))
    code, merged = run(tmp_path, extraction(first, second))
    assert code == 0
    assert merged.splitlines()[-3:-1] == [first, second]
    assert all("m" not in values for _, values in devices(merged).values())


def test_shorted_finger_keeps_its_area(tmp_path):
    print("two dummy fingers with drain and source on one net")
    text = extraction(finger("X0", "a", "VSS", "a", ad=0.3, as_=0.7), finger("X1", "a", "VSS", "a", ad=0.5, as_=0.1))
    code, merged = run(tmp_path, text)
    assert code == 0
    assert node_totals(merged) == pytest.approx(node_totals(text))


def test_ports_follow_the_schematic(tmp_path):
    code, merged = run(tmp_path, extraction(finger("X0", "a", "g", "b"), ports="b g a VDD VSS"))
    assert code == 0
    assert ".subckt cell VDD VSS a b g" in merged


@pytest.mark.parametrize("text", [
    "",
    extraction(finger("X0", "a", "g", "b")).replace(".ends", ""),
    extraction(finger("X0", "a", "g", "b")) + extraction(finger("X1", "a", "g", "b")),
    extraction(finger("X0", "a", "g", "b").replace(" ad=0.66", "")),
    extraction(finger("X0", "a", "g", "b").replace("w=4", "w=four")),
    extraction(finger("X0", "a", "g", "b").replace(" VSS ", " ")),
    extraction(finger("X0", "a", "g", "b") + " M=2"),
    extraction(finger("X0", "a", "g", "b"), "C0 a"),
    extraction(finger("X0", "a", "g", "b"), "Q0 a b c npn"),
    extraction(finger("X0", "a", "g", "b"), ports="VSS a b g"),
    extraction(finger("X0", "a", "g", "b"), ports="VSS a b g VDD extra"),
    "X0 a g b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15\n",
], ids=["empty", "no ends", "two cells", "no ad", "bad width", "three nodes", "already merged",
        "short capacitor", "unknown element", "missing port", "extra port", "no subckt"])
def test_garbled_input_fails(tmp_path, text):
    code, merged = run(tmp_path, text)
    assert code == 1
    assert merged is None


def test_missing_input_fails(tmp_path):
    source = tmp_path / "cell.sp"
    source.write_text(SCHEMATIC)
    output = tmp_path / "out.spice"
    assert merge_fingers.main(["cell", str(tmp_path / "none.spice"), str(source), str(output)]) == 1
    assert not output.exists()
    assert merge_fingers.main(["other", str(source), str(source), str(output)]) == 1
    assert not output.exists()


def test_a_lost_device_fails(tmp_path):
    print("Magic's .ext names two devices, its netlist one")
    fingers, source, ext = tmp_path / "f.spice", tmp_path / "cell.sp", tmp_path / "cell_flat.ext"
    fingers.write_text(extraction(finger("X0", "a", "g", "b")))
    source.write_text(SCHEMATIC)
    ext.write_text(f"device msubckt {NFET} 0 0 1 1\ndevice msubckt {NFET} 2 0 3 1\n")
    output = tmp_path / "out.spice"
    assert merge_fingers.main(["cell", str(fingers), str(source), str(output), "--ext", str(ext)]) == 1
    assert not output.exists()
