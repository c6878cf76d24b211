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
       └──────────┤ MMD 4..15  │◄───────┤ MASH 1-1-1 │◄── logic on ref_clk                           │  │ MMD at 8 │ mon_clk
                  │ TSPC 2/3×3 │        └────────────┘                                                │  └──────────┘
                  └─────▲──────┘                                                                    │
                        └───────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from schematic transistors with the kit's models (no layout is drawn
yet) and names the run that made it. The sign-off runs of CI give the same benches again on
every landing.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest band at 0.50 V (GHz) | ≤ 3.12 | 2.926 | 2.791 | 3.057 | `vco` bench, transistors |
| Highest band at 1.20 V (GHz) | ≥ 3.28 | 3.463 | 3.333 | 3.583 | `vco` bench, transistors |
| Overlap of adjacent bands (%) | ≥ 30 | 48.5 to 52.2 | 38.0 to 43.6 | 55.8 to 58.3 | `vco` bench, transistors |
| Kvco count difference, vlo to vhi | ≥ 25 | 42.8 to 56.8 | 35.8 to 48.2 | 49.1 to 65.3 | `vco` bench, transistors |
| In-lock count error (cycles) | 0 | 0 | 0 | open (see below) | `incycle` bench, transistors |
| In-lock correction ratio | 0.5 to 2.0 | 0.64 | 0.80 | open (see below) | `incycle` bench, transistors |
| Power in lock, outputs loaded (mW) | ≤ 45 | 22.1 | | | `incycle` bench, transistors |
| CPU time a time point, whole IP (ms) | | 33.6 | 30.5 |  | `incycle` bench |

![Tuning curves at tt](doc/tuning_tt.png)

The tuning curves above come from the `vco` bench at tt on schematic transistors, plotted by
`tools/plot_tuning.py` from the bench's run folder. The grey band is the specified range.

The `incycle` figures come from `signoff sim signoff/abalun.toml incycle` at each corner, with
the word N = 32.1, the band and trim that the calibration would choose, and six runs sharing the
machine, which slows the CPU figure. At ff_cold the whole IP's operating point fails gmin and
source stepping, and ngspice's transient fallback takes longer than the bench's time limit, so
the in-lock rows are open there.

Kvco at tt runs from 84 MHz/V (secant, lowest band) to 111 MHz/V (highest band), above the
planned 85 MHz/V, and the trim takes up the difference. The whole transistor loop at tt (the
`loop` bench, rows lock_typical, hold_typical and settle_typical) is not yet met: at the measured
CPU time a point its 2.6 µs run needs several hours, past its 60-minute limit. The model, the
logic, the settling, spur, quadrature and monitor benches are not built yet. `signoff/pending`
lists each open row with its reason.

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
failure is listed in `signoff/pending`, which CI prints. `make lock` refreshes the copy of the
locked limits in `signoff/abalun.limits.toml`. `make loop` runs the whole transistor loop at tt
by itself, which takes several hours of CPU.

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the top `abalun` |
| `rtl/` | the MASH 1-1-1 modulator in SystemVerilog |
| `benches/` | the command benches `vco`, `incycle` and `loop`, and the bring-up deck |
| `measure/` | measurement code used by the benches (edges, TIE, settling, in-lock figures) |
| `tests/` | unit tests of the measurement code and the modulator |
| `doc/` | design review table and design failures |
