"""MASH 1-1-1 co-simulation in ngspice through d_cosim and Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "mash111.sv"
NGSPICE_LIB = Path("/usr/local/lib/ngspice")

DEFAULT_SEED = 0xACE1
RESET_EDGES = 4

# Bridge and model delays in seconds. XSPICE would use 1 ns for each.
CLOCK_BRIDGE_DELAY = 10e-12
RTL_DELAY = 10e-12
OUTPUT_EDGE = 100e-12

WRAPPER = """\
`timescale 1ns/1ps

module mash111_cosim (
    input  wire clk,
    output wire m0,
    output wire m1,
    output wire m2,
    output wire m3_n
);

    reg        rst_n = 1'b1;
    reg  [7:0] edges = 8'd0;
    wire [3:0] m;

    // Assert reset at 1 ps, when every process waits for the edge
    initial #0.001 rst_n = 1'b0;

    // Release reset at rising edge {reset_edges} of clk
    always @(posedge clk)
        if (!rst_n) begin
            edges <= edges + 8'd1;
            if (edges == 8'd{last_edge})
                rst_n <= 1'b1;
        end

    mash111 #(.DITHER_SEED(16'd{seed})) modulator (
        .clk(clk), .rst_n(rst_n), .nint(4'd{nint}), .frac(20'd{frac}), .m(m)
    );

    // Invert m3 here and back at the d_cosim port, so that the operating point
    // and the first picoseconds see the reset modulus 8 rather than 0
    assign {{m3_n, m2, m1, m0}} = m ^ 4'b1000;

endmodule
"""

REFERENCE = """\
`timescale 1ns/1ps

module mash111_reference;

    reg  clk = 1'b0;
    wire m0, m1, m2, m3_n;
    integer cycle;

    mash111_cosim modulator (.clk(clk), .m0(m0), .m1(m1), .m2(m2), .m3_n(m3_n));

    // Print m 2 ns after each rising edge
    initial begin
        for (cycle = 0; cycle < {cycles}; cycle = cycle + 1) begin
            #{half} clk = 1'b1;
            #2 $display("m %0d %0d", cycle, {{~m3_n, m2, m1, m0}});
            #{rest} clk = 1'b0;
        end
        $finish;
    end

endmodule
"""


def _check_word(nint, frac, seed, reset_edges):
    if not 4 <= nint <= 12:
        raise ValueError(f"nint {nint} is outside 4..12")
    if not 0 <= frac < 1 << 20:
        raise ValueError(f"frac {frac} is outside 0..2^20-1")
    if not 0 <= seed < 1 << 16:
        raise ValueError(f"dither seed {seed} is outside 16 bits")
    if not 1 <= reset_edges <= 255:
        raise ValueError(f"reset_edges {reset_edges} is outside 1..255")


def _iverilog():
    # Use the iverilog installed beside ngspice, because ivlng loads that libvvp
    beside = NGSPICE_LIB.parent.parent / "bin" / "iverilog"
    if beside.exists():
        return str(beside)
    found = shutil.which("iverilog")
    if found is None:
        raise RuntimeError("iverilog is not installed")
    return found


def _compile(sources, image, top, overrides=()):
    Path(image).unlink(missing_ok=True)
    command = [_iverilog(), "-g2012", "-o", str(image), "-s", top, *overrides] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not Path(image).exists():
        raise RuntimeError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")
    return Path(image)


def build(run_dir, nint, frac, seed=DEFAULT_SEED, reset_edges=RESET_EDGES):
    """Write the wrapper with the word into run_dir and compile it for d_cosim."""
    _check_word(nint, frac, seed, reset_edges)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    wrapper = run_dir / "mash111_cosim.v"
    wrapper.write_text(WRAPPER.format(nint=nint, frac=frac, seed=seed, reset_edges=reset_edges,
                                      last_edge=reset_edges - 1))
    return _compile([RTL, wrapper], run_dir / "mash111_cosim.vvp", "mash111_cosim")


def spice_lines(run_dir, nint, frac, seed=DEFAULT_SEED, *, clock="div_clk",
                outputs=("m0", "m1", "m2", "m3"), vdd="VDD", vss="VSS",
                level="vdd", reset_edges=RESET_EDGES, prefix="mash"):
    """Compile the modulator and return the deck lines that run it in ngspice.

    clock is the analog div_clk net, outputs the nets m0..m3 towards the MMD,
    vdd and vss the supply nets of the kit buffers, and level the name of the
    deck parameter that holds the supply voltage. Reset is held inside the
    wrapper from 1 ps until rising edge reset_edges of the clock, and m sits
    at 8 until then, the operating point included.

    Run one transient per ngspice process. libvvp can't be started twice in a
    process, and a second tran after reset hangs.
    """
    if len(outputs) != 4:
        raise ValueError("four output nets are needed, m0 first")
    image = build(run_dir, nint, frac, seed, reset_edges)
    digital = [f"{prefix}_d{bit}" for bit in range(4)]
    analog = [f"{prefix}_a{bit}" for bit in range(4)]
    lines = [
        f"* MASH 1-1-1 in d_cosim, nint={nint} frac={frac} seed={seed}",
        f".model {prefix}_clock_bridge adc_bridge in_low={{0.5*{level}}} in_high={{0.5*{level}}}"
        f" rise_delay={CLOCK_BRIDGE_DELAY:g} fall_delay={CLOCK_BRIDGE_DELAY:g}",
        f".model {prefix}_rtl d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay={RTL_DELAY:g}",
        f".model {prefix}_output_bridge dac_bridge out_low=0 out_high={{{level}}} out_undef={{0.5*{level}}}"
        f" input_load=1e-15 t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}",
        f"a{prefix}_clock [{clock}] [{prefix}_clk] {prefix}_clock_bridge",
        f"a{prefix}_rtl [{prefix}_clk] [{' '.join(digital[:3])} ~{digital[3]}] {prefix}_rtl",
    ]
    for bit in range(4):
        lines.append(f"a{prefix}_out{bit} [{digital[bit]}] [{analog[bit]}] {prefix}_output_bridge")
    for bit in range(4):
        lines.append(f"x{prefix}_buf{bit} {analog[bit]} {vss} {vss} {vdd} {vdd} {outputs[bit]}"
                     f" sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def reference_sequence(run_dir, nint, frac, seed=DEFAULT_SEED, cycles=256,
                       reset_edges=RESET_EDGES, period_ns=10):
    """Run the same wrapper in Icarus alone and return m after each rising edge."""
    if period_ns < 6:
        raise ValueError("period_ns must be at least 6")
    image = build(run_dir, nint, frac, seed, reset_edges)
    bench = Path(image).parent / "mash111_reference.v"
    half = period_ns // 2
    bench.write_text(REFERENCE.format(cycles=cycles, half=half, rest=period_ns - half - 2))
    reference = _compile([RTL, Path(image).with_suffix(".v"), bench],
                         Path(image).parent / "mash111_reference.vvp", "mash111_reference")
    vvp = Path(_iverilog()).with_name("vvp")
    result = subprocess.run([str(vvp), "-n", str(reference)], capture_output=True, text=True)
    values = [int(v) for _, v in re.findall(r"^m (\d+) (\d+)$", result.stdout, re.M)]
    if result.returncode != 0 or len(values) != cycles:
        raise RuntimeError(f"reference run failed:\n{result.stdout}{result.stderr}")
    return values


def divider_deviation(run_dir, nint, frac, seed, first, count):
    """Where the modulator puts divider edge first+k, k = 1..count, in reference periods.

    The value is the sum of the moduli from edge `first` on, over the mean modulus, less k:
    zero for every k at an integer word. The word that the modulator gives after rising
    edge j sets the divider cycle that starts at edge j+1.
    """
    if first < RESET_EDGES + 2:
        raise ValueError(f"edge {first} lies in the modulator's reset; use {RESET_EDGES + 2} or later")
    values = reference_sequence(Path(run_dir) / "sequence", nint, frac, seed, cycles=first + count)
    moduli = np.array(values[first - 2:first - 2 + count], dtype=float)
    return np.cumsum(moduli) / (nint + frac / 2**20) - np.arange(1, count + 1)
