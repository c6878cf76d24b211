# Behavioural loop bring-up

This deck closes the ABALUN loop with ideal and behavioural parts, so that you can check polarity, lock and the phase-step response before the transistor blocks exist. It is a developer's tool. It is never part of the product and no sign-off row reads it.

## Loop

`loop_bringup.cir` holds a 100 MHz reference with 50 ps edges and a 200 ps late step, a three-state detector of XSPICE `d_dff` flip-flops with a 150 ps reset gate, an ideal pump of 75.2 µA with a bleed of 0.3·Ip, the planned filter in ideal R and C, and an oscillator that integrates f = 3.2 GHz + 85 MHz/V·(vtune − 0.85 V) as a phase in cycles. clk_i is the phase divided by 4.

The divider comes from `divider.inc`, which `run_bringup.py` writes for each run in one of two forms:

| Form | How fbd is made |
|---|---|
| table (default) | A B-source fires where the oscillator phase reaches four times the running sum of the moduli. Integer words use a fixed modulus. Fractional words take the moduli of `rtl/mash111.sv`, run in Icarus by `benches/cosim.py`, with the reset and pipeline fill dropped. The edges are exact. |
| `--cosim` | clk_i is bridged into one `d_cosim` that holds a behavioural counter (`bringup_divider.v`) and the MASH wrapper of `benches/cosim.py`. The MASH is clocked by the divider output and the divider loads m on its last count, as in the MMD. Bridges add up to one time step (6.25 ps) to each divider edge. |

The filter nodes start on the locked ripple cycle, and the oscillator phase puts the divider edges 3 ns after the reference edges on average, which is the UP width that the bleed asks for. The step moves the reference edge at 1.011 µs, and the run goes on for 2.2 µs after it. The maximum time step is 6.25 ps, 1/50 of the oscillator period.

## Running

```
python3 benches/bringup/run_bringup.py --nint 8 --workdir /tmp/n32
python3 benches/bringup/run_bringup.py --nint 8 --frac 0.025 --workdir /tmp/n32p1
python3 benches/bringup/run_bringup.py --nint 8 --frac 0.025 --cosim --workdir /tmp/n32p1c
```

`--after` sets the run length after the step in microseconds, and `--offset` presets the filter that many volts away from lock. The script needs numpy, scipy, iverilog and ngspice. It writes the deck, the raw file, `ngspice.log` and `tie.txt` (edge time, TIE, model TIE) into the work folder.

## Figures

Every figure comes from the rising clk_i crossings at mid level, interpolated linearly. TIE is taken against the exact target period, and its offset is the mean over the half microsecond before the step, so the step shows as a rise towards +200 ps.

| Figure | Meaning |
|---|---|
| freq_error_ppm | output frequency error over the last microsecond, by regression of the edge times |
| tie_pp_ps | peak-to-peak TIE over the last microsecond |
| final_mean_ps | mean TIE over the last microsecond |
| settle_us | time from the step after which TIE stays within 25 ps of its final mean |
| settle_to_shift_us | the same, within 25 ps of the 200 ps shift |
| pre_step_pp_ps | peak-to-peak TIE over the half microsecond before the step |
| agreement_pct | largest TIE difference from the linear model after the step, in % of 200 ps (agreement_cycle_pct averages each reference cycle first) |
| us_per_point | ngspice transient time over its time points |

The model column is the same measurement on edges moved by the step response of G/(1 + G), with G(s) = Ip·Kvco·Z(s)/(N·s) and Kvco in Hz/V.

Note that the loop overshoots the 200 ps step by about 18% and returns with the time constant of the 116 kHz zero. After 2.2 µs the TIE is still about 20 ps above its final value and moving, so the frequency error over the last microsecond is near 20 ppm even in the linear model, and settle_us is short because the final mean sits on that tail.
