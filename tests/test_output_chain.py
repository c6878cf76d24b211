"""The output chain is written once, in analog/output_chain.sp, and every deck that holds it includes it."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import lint_blocks  # noqa: E402
import spice  # noqa: E402

CHAIN = ROOT / "analog" / "output_chain.sp"
# Each deck that holds the tank, and the output chain's subcircuits that it uses
DECKS = {
    "benches/oscillator.cir": {"tank_load"},
    "benches/spur.cir": {"tank_load"},
    "benches/noise/isf.cir": {"tank_load"},
    "benches/noise/tank.cir": {"tank_load"},
    "benches/quadrature.cir": {"tank_load", "phase_buffers", "monitor_divider"},
    "benches/divider_range.cir": {"tank_load", "phase_buffers"},
}
# Instances and wire estimates (cw_) that only the output chain may hold
CHAIN_CELLS = ("cml_div2", "cml_quad_div2", "cml2cmos")
CHAIN_WIRES = ("lp", "ln", "half_p", "half_n", "ip", "in", "qp", "qn", "clk_i", "clk_q", "clk_ib", "clk_qb")


def instances(text):
    """(name, model) of each subcircuit instance, continuation lines joined."""
    return [(line.split()[0], [word for word in line.split()[1:] if "=" not in word][-1])
            for line in lint_blocks.logical_lines(text) if line.lower().startswith("x")]


# The oscillator's own decks are not loaded as the IP yet (case_oscillator_loads in signoff/pending):
# with the load, the tuning put the whole IP's lock voltage 37 mV high at tt, where the varactor
# gates' cycle means wobble by 3 mV and the open-loop run fails its premise.
UNLOADED = {"benches/oscillator.cir", "benches/spur.cir", "benches/noise/isf.cir", "benches/noise/tank.cir"}


@pytest.mark.parametrize("deck", [pytest.param(deck, marks=pytest.mark.xfail(
    strict=True, reason="case_oscillator_loads: the oscillator's decks still load the tank apart")) if deck in UNLOADED
    else deck for deck in sorted(DECKS)])
def test_decks_include_the_chain_and_hold_none_of_its_parts(deck):
    path = ROOT / deck
    text = spice.deck_text(path)
    includes = re.findall(r'^\s*\.include\s+"([^"]+)"', text, re.M | re.I)
    print(f"{deck}: includes {includes}")
    assert str(CHAIN) in includes
    models = [model for _, model in instances(path.read_text())]
    assert DECKS[deck] <= set(models)
    assert not set(CHAIN_CELLS) & set(models), "a divider or buffer outside the chain"
    for line in lint_blocks.logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower().startswith("cw_"):
            assert words[1] not in CHAIN_WIRES, f"{deck}: wire {words[0]} outside the chain"


def test_run_folder_files_stay_bare():
    text = spice.deck_text(ROOT / "benches" / "quadrature.cir")
    assert '.include "quadrature.inc"' in text


def test_a_missing_repository_file_fails(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text('* deck\n.include "../analog/nothing.sp"\n.end\n')
    with pytest.raises(spice.SimulationError, match="nothing.sp"):
        spice.deck_text(deck)


def test_the_ip_includes_the_chain_and_uses_each_part():
    text = (ROOT / "analog" / "abalun.sp").read_text()
    assert re.search(r'^\.include "output_chain.sp"$', text, re.M)
    models = [model for _, model in instances(text)]
    assert {"tank_load", "phase_buffers", "monitor_divider"} <= set(models)
    assert not set(CHAIN_CELLS) & set(models)


def test_lint_passes_the_chain_and_the_ip():
    for name in ("abalun", "output_chain"):
        assert lint_blocks.check(ROOT / "analog" / f"{name}.sp") == []


def test_lint_refuses_other_includes(tmp_path):
    for name, line in (("abalun", '.include "bias.sp"'), ("vco", '.include "output_chain.sp"')):
        path = tmp_path / f"{name}.sp"
        (tmp_path / "bias.sp").write_text(".subckt bias a\n.ends\n")
        (tmp_path / "output_chain.sp").write_text(".subckt tank_load a\n.ends\n")
        path.write_text(f"{line}\n.subckt {name} a\n.ends\n")
        problems = lint_blocks.check(path)
        print(f"{name}.sp with {line}: {problems}")
        assert problems
