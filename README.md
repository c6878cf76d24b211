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

RESULTS_TABLE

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
locked limits in `signoff/abalun.limits.toml`.

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the top `abalun` |
| `rtl/` | the MASH 1-1-1 modulator in SystemVerilog |
| `benches/` | the command benches `vco`, `incycle` and `loop`, and the bring-up deck |
| `measure/` | measurement code used by the benches (edges, TIE, settling, in-lock figures) |
| `tests/` | unit tests of the measurement code and the modulator |
| `doc/` | design review table and design failures |
