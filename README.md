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

The two CML dividers are drawn (see CML dividers below), and every bench that holds them
simulates their extracted netlists (capacitance only, parallel fingers merged): `vco`,
`quadrature`, `spur`, `incycle`, `loop`, and the block decks that `model`, `monitor` and `settle`
fit, where the first divider loads the oscillator. Every other block is schematic transistors
with the kit's models, and the model is fitted to them. Each figure names the bench that made
it. Each is from the clean-clone `.ci/run` of c35acac (8 cores, empty HOME; every bench at
every corner it runs), in which `signoff run signoff/abalun.toml` ended SIGNOFF OPEN with 41 of
42 spec items met, the goal on the whole IP's power met, and all three planted faults caught.
The one open item is the logic's setup slack at the slow Liberty corner (see Logic through the
stock flow). The two divider rows come from `signoff run signoff/cml_div2.toml` and `signoff run
signoff/cml_quad_div2.toml` in the same run, both SIGNOFF PASS with zero DRC errors, an LVS
match of the merged netlist and the crossed-clock fault caught. Each finds the highest input
its divider follows by bisection and followed the top of its grid, so those figures are lower
bounds. The datasheet (`doc/datasheet.rst`) gives every row at every corner from the same run.

| Row | Limit | tt | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|---|
| Lowest band at 0.50 V (GHz) | ≤ 3.12 | 2.916 | 2.783 | 3.044 | `vco`, transistors |
| Highest band at 1.20 V (GHz) | ≥ 3.28 | 3.479 | 3.343 | 3.607 | `vco`, transistors |
| Overlap of adjacent bands (%) | ≥ 30 | 53.5 to 61.0 | 44.8 to 49.5 | 58.9 to 69.6 | `vco`, transistors |
| Kvco count difference, vlo to vhi | ≥ 25 | 50.2 to 70.1 | 40.2 to 56.2 | 59.7 to 84.4 | `vco`, transistors |
| vvar settled within 2 mV (ns) | | 2.6 to 3.6 | 3.5 to 5.2 | 2.7 to 3.1 | `vco`, transistors |
| Loop bandwidth (open-loop unity-gain frequency) after trim, every lock point (kHz) | 375 to 625 | 458 to 510 | 443 to 493 | 475 to 525 | `model`, model fitted at the corner |
| Phase margin after trim (°) | ≥ 50 | 61.4 to 62.0 | 58.0 to 58.8 | 63.3 to 63.5 | `model`, model fitted at the corner |
| Integrated jitter at 800 MHz, 10 kHz to 50 MHz (ps) | ≤ 2.0 (ss_hot) | | 1.67 to 1.75 | | `model`, estimate from .noise and the ISF |
| Worst fractional spur (dBc, stretch) | ≤ −50 | < −58.5 | < −58.1 | < −58.5 | `model`, edge model (no tone above the noise) |
| Reference spur at the oscillator (dBc) | ≤ −40 | −67.8 | −72.6 | −62.8 | `spur`, transistors |
| Quadrature spacing, no mismatch (°) | 87 to 93 | 89.49 to 90.59 | 89.35 to 90.71 | 89.61 to 90.48 | `quadrature`, extracted dividers, schematic buffers |
| Duty cycle, no mismatch (%) | 48 to 52 | 50.71 to 50.76 | 50.47 to 50.51 | 50.22 to 50.27 | `quadrature`, extracted dividers, schematic buffers |
| Quadrature spacing, 20 mismatch samples (°) | 87 to 93 (tt) | 87.95 to 92.07 | | | `quadrature`, extracted dividers, schematic buffers |
| Duty cycle, 20 mismatch samples (%) | 48 to 52 (tt) | 50.40 to 51.01 | | | `quadrature`, extracted dividers, schematic buffers |
| σ of each spacing over the 20 samples (°) | ≤ 0.73 (tt) | 0.51 to 0.60 | | | `quadrature`, extracted dividers, schematic buffers |
| Highest input the divide-by-2 follows (GHz) | ≥ 3.28 | ≥ 5.00 | ≥ 5.00 | ≥ 5.00 | `div2`, extracted `cml_div2` |
| Highest input the quadrature divider follows (GHz) | ≥ 1.64 | ≥ 2.50 | ≥ 2.50 | ≥ 2.50 | `quad`, extracted `cml_quad_div2` |
| Monitor reading against the model (ppm) | within ±200 | −12.2 to +37.5 | −25.1 to +48.7 | −25.1 to +48.7 | `monitor`, logic against the model |
| Band, trim and cal_fail against the model | equal, ±1, 0 | equal, 0 to +1, 0 | equal, −1 to 0, 0 | equal, equal, 0 | `monitor`, logic against the model |
| Count error over ten divider cycles (cycles) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | `incycle`, transistors |
| Correction ratio, early less late | 0.5 to 2.0 | 0.940 | 0.934 | 0.925 | `incycle`, transistors, from the pump's measured output current |
| Supply power in lock (mW) | ≤ 45 (tt) | 24.3 | 22.2 | 28.2 | `incycle`, transistors |
| Frequency error at the end of the settling run (ppm) | within ±20 | −4.4 | +3.1 | +11.2 | `settle`, transistors with a fitted oscillator and dividers |
| Settling time from 50 mV off lock (µs) | ≤ 8 | 4.97 | 7.42 | 4.26 | `settle`, transistors with a fitted oscillator and dividers |
| Frequency error over the last µs (ppm) | within ±20 (tt) | 6.8 | | | `loop`, transistors |
| Peak-to-peak TIE over the last µs (ps) | ≤ 50 (tt) | 9.4 | | | `loop`, transistors |
| Settling after the 100 ps step, to within 25 ps (µs) | ≤ 1.2 (tt) | 0.46 | | | `loop`, transistors |
| Model against transistors on the step (%) | ≤ 20 (tt) | 14.1 | | | `loop`, model against transistors |
| Logic bench: failures, cases | 0, ≥ 8 | 0, 25 | | | `logic`, logic against the model |
| Unknown outputs after reset | 0 | 0 | | | `reset`, Icarus |
| Worst setup and hold slack, slow and fast Liberty, 5 % derate (ns) | ≥ 0 | **−10.09** (missed) | | | `flow`, routed logic |
| Route, DRC and antenna violations | 0 | 0 | | | `flow`, routed logic |
| Logic power at 100 MHz (mW, stretch) | ≤ 45 | 15.97 | | | `flow`, routed logic, typical Liberty |
| Whole-IP power, analog and logic (mW, goal) | ≤ 45 | 40.3 | | | `incycle` and `flow` |

The jitter row is met. In the `model` bench at ss_hot, its estimate over the eight swept words
adds the oscillator (1.29 to 1.37 ps, -108.6 dBc/Hz at 1 MHz free running), the pump with its
filtered gate lines and strong-inversion bleed (0.71 to 0.80 ps, where the same bench read 2.02
to 2.26 ps before the repair), the modulator (0.54 to 0.64 ps), the buffers (0.37 ps) and R1 and
R3 (0.17 to 0.21 ps each). The pump's largest contributors at the worst word are its bleed
fingers (0.54 ps), UP sources (0.42 ps), DN sinks (0.32 ps) and the diode of the NMOS cascode
line (0.15 ps), whose filter has 100 kΩ since the cascode lines were found pulled up at ff and
125 °C (see Design failures, Detector and pump). The monitor row's band comparison counts a band as
right where its vmid count lies as far from the target as the model's band within one count,
because each count is quantised by its window's phase. In the previous landing's CI run this
happened once, at ss_hot for 3.28 GHz, where bands 0 and 1 lie 20.5 and 20.4 MHz from the
target. In the CI run of the table above the logic chose the model's band for every word at every corner.

![Tuning curves at tt](doc/tuning_tt.png)

The tuning curves come from the `vco` bench at tt in the clean-clone CI run of c35acac,
plotted by `tools/plot_tuning.py` from that run's folder (the PNG is generated, not drawn by
hand). The grey band is the specified range.

Kvco at tt, from the `vco` bench, falls smoothly from about 136 MHz/V (secant over vlo to vhi)
in band 0 to 98 MHz/V in band 15, above the planned 85 MHz/V, and the trim takes up the
difference (code 11 at tt in band 6). Over every lock point that the band search can choose,
the local Kvco of the fitted table differs from the secant that the trim reads by at most 1.5 %
at tt and ss_hot and about 3 % at ff_cold. The table has five tuning levels and does not see
the curvature between them, so on transistors the slope at a lock point near vlo or vhi differs
from the secant by more.

![Phase noise by source at ss_hot](doc/phase_noise_ss_hot.png)

The phase-noise plot comes from the `model` bench at ss_hot in the clean-clone CI run of c35acac, drawn by
`tools/plot_phase_noise.py` from that run's folder (generated). Random jitter and phase noise are
estimates: ngspice has no periodic noise analysis and its devices are silent in transient, so
the oscillator's part combines the impulse sensitivity of 24 charge kicks in one transient with
`.noise` at 16 bias points of its cycle. The pump's part adds the noise of each shared gate line
through every switch state's signed transfer (from an AC injection on the line) before it is
squared, and each cell's own flicker by its duty squared and its white noise by its duty.

![Lock transient at tt](doc/lock_tt.png)

The `loop` figures come from the whole IP on transistors with the extracted dividers, the MASH 1-1-1 in
co-simulation, from a preset lock point with a 100 ps reference step at reference edge 8 and
2.7 µs after it (band 6, trim 11, local Kvco 119.8 MHz/V; in the CI run of the table its measured
run took 241,563 time points in 1,531 s of ngspice's analysis time, 6.3 ms a point; the figure
follows the machine's load). The step and the run's length are chosen so that the linear model
of the bench's own fitted lock point leaves the step's frequency tail under a quarter of the
lock row over the last microsecond (+4.69 ppm in that run), and the bench fails a run where it
does not. The same bench fits the pump, the filter and the oscillator's tuning step at tt, in a
second thread beside its whole-IP runs, and compares the linear model's response to the same
step (agreement_pct). `make loop-presets` runs it with every preset moved by +1 and −1 mV
(Design review, R26). The lock plot is from the clean-clone CI run of c35acac, drawn by
`tools/plot_lock.py` (generated).

The `settle` figures come from the detector, pump, filter, bias and forcing switches on
transistors with the MASH in co-simulation, and an oscillator and loop divider that are
behavioural and fitted from their block decks at the same corner in the same run, 12 µs from
vctrl, C1 and vtune preset 50 mV above the lock voltage (one word, N = 32.1, and one dither
seed). The `incycle` figures are three in-lock runs of ten reference cycles of the whole IP at
each corner (reference on time, 100 ps early and 100 ps late).

The control logic (`rtl/`, registers and calibration sequence in `doc/registers.rst`) runs in
the `logic` bench under cocotb around the edge model with the nominal table and the tables that
the fit measured at each corner (`tests/cases/params_*.json`, each naming the run that made
it). Its 25 cases cover calibration at both ends and the middle of the range, a target outside
every band and a Kvco count below its floor (both ending in cal_fail with the loop parked at
vmid), reset during calibration, loss of lock from 10 MHz and 3 MHz errors that slip cycles, a
word change in lock, the pump bypass (`cp_fast`) through a calibration and after a manual trim
write, the trim in every band against the model's, and the monitor's checks: a stopped monitor
and one that drops one edge in four (each ending in mon_fail, not cal_fail), a loop that slips
(loss of lock, its reading not judged), and locked readings 150 ppm and 300 ppm off either way
(mon_fail only beyond 200 ppm). The monitor's self-test counts band 8 at vmid before the band
search and passes 3,523 to 4,690 counts, the span of every band over the pump's window in the
corner tables with 1 % and one count added at each end.

## Logic through the stock flow

`flow/` holds the design configuration, the constraints and a short run script that take
`abalun_ctrl` through the stock OpenROAD flow under `$FLOW_HOME` on sky130hd, on one thread, in
the bench's own run folder. The `flow` bench then loads the routed design with its extracted
parasitics and times it in one OpenROAD session a corner, with a 5 % derate: the slow corner is
the kit's ss Liberty at 100 °C and 1.60 V, because the kit has no 125 °C Liberty, and the fast
corner is ff at −40 °C and 1.95 V. It counts the detailed router's, KLayout's DRC and the
antenna checker's violations, and takes power at the typical Liberty with the clocks at their
frequencies in lock and OpenSTA's default activity. The flow's `make lvs` fails as installed
and is left out.

The clocks are ref_clk at 10 ns, div_clk at 4.8 ns (the MMD at modulus 4) and mon_clk at 9.5 ns.
The domains meet only through the synchronisers, whose paths are bounded by the faster clock's
period. The modulus `m` must settle within 3.6 ns of div_clk, the three of the MMD's four
input cycles at modulus 4 before it loads the word.

In the clean-clone CI run of c35acac the routed logic (5,074 cells after synthesis) has no
route, DRC or antenna violation, and draws 15.97 mW at the typical Liberty, so the whole IP
draws 40.3 mW at tt against 45. Hold is met at both corners (+0.26 and +0.10 ns) and setup at
the fast corner (+0.51 ns), but setup misses at the slow corner by 10.09 ns: the modulator's
first accumulator maps as a 20-stage ripple of majority gates (15.5 ns against div_clk's
4.8 ns), the lock detector's one-cycle compare chain misses by 4.6 ns and the calibrator's
divide by 3.4 ns. The flow flattens the logic before ABC, which maps it for its one longest
path and leaves the modulator's adders as ripples (Design failures, Logic setup at the slow
corner). The slack row is listed in `signoff/pending`. The flow takes about 19
CPU-minutes, most of it in OpenROAD's pin access (three times) and the detailed router.

## CML dividers

`cml_div2` and `cml_quad_div2` are drawn by Magic scripts (`layout/`) that place the PDK's own
devices from Magic's sky130 generators, with common-centroid clock, data and regenerative pairs
and each latch's tail and loads beside it. `make layout` writes their GDS into `build/layout/`.
Their own configurations (`signoff/cml_div2.toml`, `signoff/cml_quad_div2.toml`) check DRC and
LVS and simulate the extracted netlist (capacitance only) in the `div2` and `quad` benches, which
drive each divider from its real previous stage and load it with its next. Each bench finds the
highest input that its divider follows by bisection over a grid of 2 % steps, after it has run
the bottom and top of the grid and every point inside the oscillator's range, and fails when a
missed point lies below a followed one.

Magic extracts each finger of a drawn device as its own transistor (82 in each divider against
14 in its schematic). `make layout` therefore extracts each divider finger by finger and merges
the parallel fingers of that netlist (`layout/merge_fingers.py`) into one device with `M=k
mult=k`, so that the kit's mismatch sees the whole area, and with the fingers' junction areas
and perimeters summed on each node and divided by k, because ngspice multiplies them by M.
Every bench simulates that merged netlist, which sign-off takes as each divider's `extracted`
netlist after matching it to the schematic. `doc/dividers.rst`
describes the floorplan and gives the extracted wiring of every net beside the estimates it
replaced.

![cml_div2 layout](doc/layout_cml_div2.png)

The `quadrature` bench runs the oscillator with its coil and bias in the band nearest 3.2 GHz at
vmid, which it finds at its own corner by the band search below, both extracted dividers and the
four schematic buffers wired and loaded as in the IP, and
measures the four adjacent spacings and duty cycles over about 24 output cycles after 20 ns.
Each spacing is also printed under its own name, so that a σ row can hold each one over the 20
mismatch samples to its budget of 0.73° (2.55 ps). `make quadrature-mc` runs 200 samples at tt
(`doc/quadrature_mc.rst`, generated). On the merged divider netlists and the buffers of this
landing (run of the working tree of 4f4c8c8, whose buffers and dividers this landing leaves
unchanged), the spacings' σ read 0.59 to 0.64°, every spacing lay within 87.83 to 92.36° and
every duty cycle within 50.36 to 51.14 %.

## Temperature after calibration

The band and the trim are chosen once, so the oscillator's drift in its fixed band moves the
lock point as the die's temperature changes, and the tracker that would hold it is later work.
`make temperature` calibrates at the band search's worst lock points at tt, ss_hot and ff_cold,
each at 1.71 and 1.89 V, then steps the temperature both ways and finds where the lock voltage
leaves the pump's window or the model's bandwidth or margin, or the pump's UP/DN matching, leaves
its row (`doc/temperature.rst`, generated from the six runs). One calibration holds 5.5 K: at ss
and 1.89 V, calibrated at 125 °C, the bandwidth at the worst lock point falls below 375 kHz 6 K
cooler. Elsewhere the bandwidth row is left after 15.5 to 22.5 K and lock after 17.5 to 27 K,
and the margin (at least 57.8°) and the matching (within 0.29 %) never limit. The datasheet
therefore asks for a recalibration after 5.5 K. The lock voltage, Kvco and pump currents come
from transistor runs with the extracted dividers loading the tank, the bandwidth and margin from
the model; the six runs took 32.3 CPU-minutes.

## Tracking integrator

`track` (`analog/track.sp`) is the slow integrator of the oscillator's temperature tracking. A
weak-inversion transconductor compares vctrl with vmid and charges 20 pF on vtrack, so that the
tracking path's unity gain lies near 1 to 4 kHz. `hold` parks vtrack on vpark through a
transmission gate and 750 kΩ, `freeze` opens the transconductor's output and keeps the charge,
and a window comparator on a 100-unit ladder raises `range` outside 0.35 to 0.62 of VDD. The block
runs on its own weak-inversion reference and draws 3.6 to 5.7 µW. It is not yet wired into the
oscillator or `abalun`; the tracking varactors, the flat tail, vpark and the `temperature` bench
follow (see `signoff/pending`).

The figures below are from the `track` bench in the local `.ci/run` of cc1b5fe on a clean clone
(schematic, 91 minutes in all, SIGNOFF OPEN for the same three rows as before).

| Figure (`track` bench, schematic) | Row | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| gm (µS) | 0.05 to 0.2 | 0.103 | 0.074 | 0.152 |
| Offset, vctrl − vmid (mV) | within ±10 | −0.14 | −0.91 | +0.29 |
| vtrack range (V) | from ≤ 0.30 to ≥ VDD − 0.35 | 0.10 to 1.80 | 0.19 to 1.71 | 0.04 to 1.89 |
| Step as hold falls, step at freeze (mV) | within ±2 | +0.003, −0.005 | +0.002, −0.004 | +0.001, −0.007 |
| Drift while frozen (mV/ms) | within ±0.1 | −0.001 | +0.018 | −0.001 |
| Noise on vtrack above 500 kHz, parked (nV/√Hz) | ≤ 3 | 2.27 | 2.22 | 2.40 |
| Power (µW) | ≤ 50 (tt) | 4.43 | 3.59 | 5.66 |

## Using the project

You need the sign-off command `signoff`, installed on the project's machines, besides ngspice,
Icarus Verilog, Yosys, Magic, Netgen, KLayout and its Python module, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 (numpy, scipy, matplotlib, cocotb, pytest) and the SKY130 PDK
under `$PDK_ROOT`. Two commands set up and check everything on a fresh machine:

```
make          # compile the modulator and the control logic, synthesise the logic, check the block netlists, draw the dividers
make test     # unit tests, then signoff run on each configuration in signoff/
```

`signoff run signoff/abalun.toml` judges every bench against the specification's rows, and its
last line is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every
failure is listed in `signoff/pending`, which CI prints. CI runs `.ci/run` on a clean clone.
`make test` runs the whole IP's configuration on every core but one and the two divider
configurations one after the other on the last core, so that no more benches run at once than
there are cores. Sign-off starts the benches in the order of the specification's rows, which
stand longest bench first, so the `loop` bench starts first and the shorter benches fill the
other cores around it. The `loop` bench fits its model in a second thread beside its whole-IP
runs. Every bench prints its CPU time (its own and
its simulators') and its wall time as its last line, and `incycle` and `loop` also print
ngspice's analysis time per time point (`cpu_ms_per_point`, from ngspice's reported
transient analysis time, which follows elapsed time under load). The figures above come from
the sign-off runs named with each table. The clean-clone `.ci/run` of c35acac took 57.4
minutes of wall time on 8 cores, and its benches printed about 287 CPU-minutes in all (the
spec group 241.2, the faults 43.2, the divider configurations 3.0), with 1.7 minutes of unit
tests. The `loop` bench (30.7 minutes of wall time) sets the spec group's length, and the
faults group follows it.
The settling run ends a loop that has run away (see Design review, R17): its watch arms from
0.5 µs and ends a run that has stayed over 5,000 ppm off for 0.5 µs, which took the UP/DN
swap's settling bench at tt from 1,238 s of ngspice to 317 s, and with the earlier watch to
277 s in the CI run of 1e0b0c4, 62 s of it the closed-loop run.

Longer runs are make targets, outside CI, whose results are recorded in `doc/`:

| Target | What it runs |
|---|---|
| `make loop` | the whole transistor loop at tt by itself |
| `make loop-presets` | the `loop` bench at tt with its presets as built and moved by +1 and −1 mV, side by side (Design review, R26) |
| `make pump-buffer` | the pump's dummy buffer at the cold and hot ends: its tails over vctrl 0.45 to 1.25 V, ten missing reference and divider edges, and the UP, DN and bleed currents with the bypass open (Design review, R25) |
| `make crossings` | each block's shortest bench at four corner crossings (`doc/crossings.rst`) |
| `make temperature` | calibration at the band search's worst lock points at each corner and both supply ends, then temperature steps both ways until a row is left (`doc/temperature.rst`) |
| `make flow` | the logic's stock OpenROAD flow and its timing, violations and power by themselves |
| `make datasheet` | the datasheet's tables and plots from a whole sign-off run (`SIGNOFF_RUN`, `RUN_LABEL`) |
| `make tables` | the model fitted at each corner into the logic bench's tables in `tests/cases/` |
| `make phase-noise` | the model at ss_hot and the plot of phase noise by source |
| `make quadrature-mc` | the `quadrature` bench at tt with 200 mismatch samples (`doc/quadrature_mc.rst`) |
| `make layout-plots` | the PNGs of the two drawn dividers in `doc/` |
| `make lock` | refreshes the copies of the locked limits (`signoff/*.limits.toml`) |

The whole-IP runs (`loop`, `incycle`) use one plain deck, `benches/ip.cir`, with a generated
`setting.inc` for codes, presets, reference and enable waveforms. They use trap with xmu = 0.49,
`xtrtol=7`, a fixed 12 ps maximum step and Newton floors of 10 µV and 1 nA, and they take band,
lock voltage and Kvco with the same settings (see Design failures, Simulator). Every other bench
also runs plain decks with a small generated include (`benches/oscillator.cir`,
`benches/settle.cir`, `benches/spur.cir`, and the fit and noise decks under `benches/fit/` and
`benches/noise/`).

The IP's output chain is written once, in `analog/output_chain.sp`: `tank_load` (the first
divider, the quadrature divider and their wires, with the 15 fF on each coil end),
`phase_buffers` (the four buffers, the dummy divider inputs on clk_ib and clk_qb, and their wires)
and `monitor_divider`. `analog/abalun.sp` includes it, and `benches/quadrature.cir` and
`benches/divider_range.cir` use it. A deck names a repository file by a path relative to itself,
which the runners make absolute when they copy the deck into its run folder (`spice.deck_text`).
The oscillator's own decks (`oscillator.cir`, `spur.cir`, `noise/isf.cir`, `noise/tank.cir`)
still load the tank with the first divider alone (see Design failures, Oscillator benches with
the IP's tank load).

A bench that needs one band (`quadrature`, `spur`, `incycle`, `loop`) finds it as the logic's
calibration does: a bisection over the band code at vmid, one short oscillator run a step
(`tuning.nearest_band`), then the nearer of the two codes beside the target. It makes the same
choice as a scan of all 16 bands (the nearest at vmid, the lower code on a tie) in 4 runs, or 5
when band 0 is a candidate.

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, the MMD, the output chain and the top `abalun` |
| `layout/` | the Magic scripts that draw `cml_div2` and `cml_quad_div2` from the PDK's device generators |
| `rtl/` | the control logic `abalun_ctrl` and its modules, and the MASH 1-1-1 modulator |
| `flow/` | the OpenROAD flow's design configuration, constraints and run script for `abalun_ctrl` |
| `model/` | the loop model: parameters, the fit from block decks, G(s), the edge model, noise sources, jitter, the calibration |
| `benches/` | the command benches, their plain decks, and the behavioural oscillator and divider of the settling run |
| `measure/` | measurement code used by the benches (edges, TIE, settling, in-lock figures, phase-step agreement) |
| `tests/` | unit tests, the logic's test cases, the corner tables and the planted faults |
| `doc/` | the datasheet, registers, the drawn dividers, temperature, design review, design failures, crossings, the quadrature samples and the plots |
| `tools/` | block netlist checks, the crossings, corner-table, quadrature-summary, temperature-table and datasheet scripts, and the plot scripts |
