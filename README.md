# ABALUN

ABALUN is a fractional-N charge-pump PLL for the clock and strobe timing of a DRAM interface PHY
on SKY130. From a 100 MHz reference it gives four 800 MHz phases (0, 90, 180 and 270 degrees),
so the strobe sits a quarter cycle from the clock. It runs from 1.8 V ±5 % over -40 to 125 °C.
An LC oscillator at 3.12 to 3.28 GHz is divided by two CML stages into quadrature, and a TSPC
multi-modulus divider driven by a MASH 1-1-1 modulator closes the loop. The charge-pump current
is trimmed per band from a measured Kvco, and the pump's unit current is k·VDD across a resistor
matched to the filter's R1, so the loop gain is set by ratios.

```
 ref_clk ─►┌─────┐ up/dn ┌────────┐ ┌──────────┐ ┌───────┐ vtune ┌─────┐3.2G┌──────┐1.6G┌──────────┐I,Q┌──────────┐ clk_i  clk_q
 100 MHz   │ PFD ├──────►│ CP     ├►│ R1-C1∥C2 ├►│ R3-C3 ├──────►│ VCO ├───►│CML ÷2├───►│CML quad÷2├──►│CML→CMOS×4├► clk_ib clk_qb
       ┌──►└─────┘       │ +bleed │ └────▲─────┘ └───────┘       └──▲──┘    └──────┘    └──────────┘   └─┬──────┬─┘ (800 MHz)
       │                 └──▲─────┘  vforce (calibration)      band[3:0]                          clk_i │      │ clk_q
       │  div_clk ┌────────────┐ m[3:0] ┌────────────┐                                                   │  ┌───▼──────┐
       └──────────┤ MMD 4..15  │◄───────┤ MASH 1-1-1 │◄── logic on ref_clk                           │  │ ÷8 cells │ mon_clk
                  │ TSPC 2/3×3 │        └────────────┘                                                │  └──────────┘
                  └─────▲──────┘                                                                    │
                        └───────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from schematic transistors with the kit's models (no layout is drawn
yet) and names the bench that made it. The sign-off runs of CI give the same benches again on
every landing. The runs named here are `signoff sim signoff/abalun.toml BENCH --corner C` on this
landing's netlists.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest band at 0.50 V (GHz) | ≤ 3.12 | 2.925 | 2.788 | 3.060 | `vco`, transistors |
| Highest band at 1.20 V (GHz) | ≥ 3.28 | 3.494 | 3.352 | 3.630 | `vco`, transistors |
| Overlap of adjacent bands (%) | ≥ 30 | 52.4 to 60.0 | 44.3 to 48.9 | 58.0 to 69.1 | `vco`, transistors |
| Kvco count difference, vlo to vhi | ≥ 25 | 49.7 to 69.2 | 40.2 to 56.2 | 58.7 to 83.1 | `vco`, transistors |
| vvar settled within 2 mV (ns) | | 2.8 to 4.3 | 3.8 to 6.6 | 2.3 to 2.9 | `vco`, transistors |
| Count error over ten divider cycles (cycles) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | `incycle`, transistors |
| Correction ratio, early less late | 0.5 to 2.0 | 0.92 | 0.89 | 0.97 | `incycle`, transistors |
| Supply power in lock (mW) | ≤ 45 (tt) | 22.8 | 20.8 | 26.4 | `incycle`, transistors |
| In-lock premise: on-time run off target (ppm) | within ±300 | −14 | +7 | −3 | `incycle`, transistors |
| CPU a time point, on-time run (ms) | | 6.6 | 7.8 | 6.9 | `incycle`, transistors |
| Frequency error over the last µs (ppm) | within ±20 (tt) | 10.4 | | | `loop`, transistors |
| Peak-to-peak TIE over the last µs (ps) | ≤ 50 (tt) | 14.0 | | | `loop`, transistors |
| Settling after the 200 ps step (µs) | ≤ 1.2 (tt) | 0.43 | | | `loop`, transistors |
| CPU of the measured loop run (s) | | 1,387 | | | `loop`, transistors |

![Tuning curves at tt](doc/tuning_tt.png)

The tuning curves come from the `vco` bench at tt on schematic transistors, plotted by
`tools/plot_tuning.py` from the bench's run folder (the PNG is generated, not drawn by hand).
The grey band is the specified range.

Kvco at tt, from the `vco` bench, is 135 MHz/V (secant over vlo to vhi) in band 0 and falls
smoothly to 97 MHz/V in band 15. The local Kvco at vmid is 140 to 102 MHz/V. Both lie above the
planned 85 MHz/V, and the trim takes up the difference (code 12 at tt in band 6). The secant
Kvco of bands 0 to 15 at tt is 135.1, 130.9, 128.0, 124.2, 122.6, 119.1, 116.7, 113.5, 112.9,
109.9, 107.7, 104.9, 103.8, 101.2, 99.4 and 97.0 MHz/V.

The `incycle` figures come from local `signoff sim` runs of this landing's benches at each
corner, four benches sharing the machine. Each corner runs three in-lock runs (reference on time,
100 ps early and 100 ps late) of the whole IP on schematic transistors with the modulator in
co-simulation, at N = 32.1 in the band and trim that the calibration equations choose (band 6,
trim 12 at tt; band 2, trim 13 at ss_hot; band 11, trim 11 at ff_cold). Each run must start in
lock: the early and late runs were −196 to +182 ppm off target over their ten cycles, inside
the premise of 300 ppm, and no divider drifted by more than 20 ps.

![Lock transient at tt](doc/lock_tt.png)

The `loop` figures come from a local `signoff sim signoff/abalun.toml loop --corner tt` run of
this landing's bench (four benches sharing the machine): the whole IP on schematic transistors,
the MASH 1-1-1 in co-simulation, from a preset lock point with a 200 ps reference step at
reference edge 8 and 2.2 µs after it. The run had 199,065 time points at 7.0 ms of CPU each,
and the whole bench (tuning, open loop, enable and timing runs, then the measured run) took
about 31 minutes of wall time. Kvco at the lock point was 118.4 MHz/V (local). The plot, made
by `tools/plot_lock.py` from that run's folder (generated, not drawn by hand), shows the time-
interval error of clk_i against the exact target period, less its mean over the last
microsecond (the grey band is the 25 ps settling band), and vtune averaged over each
reference cycle. The model's response to the same step, and so the agreement row, is not
built yet.

The model, the logic, the settling, spur, quadrature and monitor benches and the drawn dividers
are not built yet. `signoff/pending` lists each open row with its reason.

## Using the project

You need the sign-off command `signoff`, installed on the project's machines, besides ngspice,
Icarus Verilog, Python 3 and the SKY130 PDK under `$PDK_ROOT`. Two commands set up and check
everything on a fresh machine:

```
make          # compile the modulator RTL and check the block netlists
make test     # unit tests, then signoff run on each configuration in signoff/
```

`signoff run signoff/abalun.toml` judges every bench against the specification's rows, and its
last line is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every
failure is listed in `signoff/pending`, which CI prints. `make lock` refreshes the copies of the
locked limits (`signoff/*.limits.toml`). `make loop` runs the whole transistor loop at tt by
itself. CI runs `.ci/run` on a clean clone. A local `.ci/run` of this landing on a clean clone
with an empty HOME took 1,881 s (31 minutes) on the 8 cores of this machine, of which the
sign-off run took 1,869 s, set by the `loop` bench (its measured run took 1,482 s of CPU there).

The whole-IP runs (`loop`, `incycle`) use one plain deck, `benches/ip.cir`, with a generated
`setting.inc` for codes, presets, reference and enable waveforms. They use trap with xmu = 0.49,
`xtrtol=7`, a fixed 12 ps maximum step and Newton floors of 10 µV and 1 nA, and they take band,
lock voltage and Kvco with the same settings (see Design failures, Simulator).

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, the MMD and the top `abalun` |
| `rtl/` | the MASH 1-1-1 modulator in SystemVerilog |
| `benches/` | the command benches `vco`, `incycle` and `loop`, the whole-IP deck and the bring-up deck |
| `measure/` | measurement code used by the benches (edges, TIE, settling, in-lock figures) |
| `tests/` | unit tests of the measurement code, the modulator and the benches' stimulus |
| `doc/` | design review table, design failures and the plots |
| `tools/` | block netlist checks and the scripts that draw the plots from run folders |
