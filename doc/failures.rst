Design failures
===============

Each failure met while designing ABALUN is kept here with its cause and its fix.

Loop design
-----------

Frequency error after the reference step
   The behavioural bring-up loop with the planned filter (C1 of 82 pF) ended the 2.2 µs after the
   200 ps reference step 21 to 23 ppm off, with ideal blocks. The linear model gave 19.2 ppm. The
   step overshoots by about 18 % and decays through the 116 kHz zero, so the time-interval error
   was still moving by about 20 ps/µs at the end of the run. C1 was raised to 123 pF, which keeps
   the crossover at 503 kHz, raises the margin to 65° and cuts the error to 9.8 ppm in the model.

Presets of the bring-up loop
   Presetting vctrl, C1 and vtune to the lock voltage left a 39 ps drift before the step, because
   in lock vctrl sits about 12 mV below its ripple mean. The bring-up script now solves the
   periodic ripple cycle and presets from it. Aligning only the first divider edge put a
   fractional run about 250 ps off, so the mean divider phase over the run is aligned instead.

Oscillator
----------

No start-up with small pairs
   The first cross-coupled pairs (NMOS 24 µm, PMOS 48 µm) could not carry the tail current, and
   the oscillator drew about 1 mA without starting. The kit's pfet_01v8 needs about 0.9 V of
   source-gate voltage at 9 µA/µm. The pairs were widened to 180 µm and 400 µm at L = 0.15.

Tail short of current
   250 mirror units gave 4.1 to 4.2 mA, because the tail runs at about 0.5 V of source-drain
   voltage against 1.33 V on the bias diode. The tail has 300 units, which gives 4.9 to 5.4 mA.

Uneven band steps
   The bank's bias resistors were scaled with the bit, and the long resistor of the LSB added
   about 20 % of parasitic capacitance, so the step across the MSB was 12 % larger. Every bit now
   uses the same resistor.

Overstressed bank switches
   At ff_cold the off nodes of the bank, biased at VDD, swung from 1.27 to 2.52 V with the gate
   at 0 V. The off nodes are now biased at VDD/2 through 90 kΩ to each rail, and swing from 0.33
   to 1.55 V.

Varactor step below vmid
   With vvar at 0.722·VDD the varactor's C-V step sat 50 to 70 mV below vmid. vvar was moved to
   tap 82 of the ladder (0.759·VDD), which puts the step within 25 mV of vmid at every corner.

Kvco above its target
   Kvco at vmid near 3.2 GHz is 113 to 118 MHz/V, against the plan's 85 MHz/V. Bands are 60 to
   82 MHz wide, which keeps the overlap above 40 % at ss_hot. The trim takes the difference, with
   codes near 12 at tt. The varactor is not yet resized.

Varactor bias settling for 100 ns
   The tank's start-up pulled the AC-coupled varactor gates, and vvar with them, about 0.1 V
   low. vvar came from a ladder tap of about 12 kΩ into 2 pF and the two coupling capacitors,
   so it recovered with a time constant of about 100 ns, and the oscillator fell by about
   2,000 ppm over the first 250 ns of every run. Every frequency, band choice and lock voltage
   taken before this fix was taken on a drifting oscillator. vvar is now driven by a flipped
   voltage follower (about 50 Ω) whose level a slow amplifier trims to the ladder tap, and the
   gate resistors are 0.8 kΩ instead of 2 kΩ. The gates settle within 2 mV 9 to 16 ns after
   the tank starts. The pbias decoupling capacitor was removed and its diode doubled, because
   pbias moves the oscillator by about 260 ppm/mV and the capacitor slowed its recovery to 30 to
   60 ns.

Slow drift from the bank's off nodes
   With vvar fixed, a drift of about 150 ppm over 250 ns remained. The tank's common mode falls
   from 0.76 to 0.62 V at start-up and pulls the off bank nodes down through the bank capacitors,
   and 90 kΩ bias resistors let them recover with a time constant of about 80 ns. The bias
   resistors are now 19 kΩ to each rail, which brings the oscillator within 100 ppm of its final
   frequency about 30 ns after start-up, at the cost of about 0.2 mA and 0.6 % of amplitude.

A fast error amplifier on vvar
   A 30 MHz error amplifier driving vvar directly gave 40 nV/√Hz at 1 MHz on the varactor gates,
   about -109 dBc/Hz of phase noise from vvar alone. The fast path is now the follower alone,
   and the amplifier runs on 0.4 µA into 20 pF so that its loop crosses near 50 kHz.

Band lost over temperature
   A band chosen at one end of the temperature range misses the pump's window at the other. The
   ``make temperature`` run at tt (schematic) put all six lock voltages outside 0.50 to 1.20 V,
   from -0.22 to 2.27 V. Of the -171 ppm/K at vmid, about -125 ppm/K comes from the bias core's
   current, which rises 52 % from -40 to 125 °C, because the oscillator runs about 0.4 % slower
   for each 10 % more tail current. The tank alone drifts about -46 ppm/K, and the varactor's
   threshold only -31 ppm/K, so a temperature slope on vvar cannot hold the band. A tail share of
   Vsg/R from a low-threshold pfet in weak inversion brought band 7 to -14 ppm/K at tt and all 18
   cases inside the window in a scratch copy of the bias block, and overcorrected at ff (+96 ppm/K
   from -40 to 27 °C). A first share in moderate inversion (W = 16 µm, L = 2 µm at 10 µA) hardly
   moved with temperature and hit its rail at -40 °C. Neither is in the product yet.

No start-up in the high bands at slow and cold
   At ss, 1.71 V and -40 °C bands 8 to 15 did not start within the ``vco`` bench's first window
   (band 8 grew with a time constant of about 20 ns, bands 10 to 15 not at all), and vvar
   settled only after 16 to 52 ns in bands 0 to 7 because the tank started slowly. The two
   pairs in series needed all but 30 mV of the supply at 1 mA, so the tail sat in triode and
   the pairs gave 7.6 mS of differential gm against about 160 Ω of coil loss in band 15. The
   beta multiplier's current is 31 % low there, but it does not set the current, because the
   tt crossing with cold and high resistance starts every band with the same bias current.
   Widening the NMOS pair to 300 µm or the PMOS pair to 600 µm raised gm by only 16 to 19 %
   (operating points). The NMOS pair is now nfet_01v8_lvt at the same size, which gives the
   tail 54 mV and the pairs 12.6 mS there. At tt the oscillator is 0.2 to 0.3 % slower and
   draws 1 % more (``vco`` bench, schematic, at the three corners and four crossings).

Phase noise from the bias core
   The first phase-noise estimate (``model`` bench at ss_hot, schematic fit) gave -86.0 dBc/Hz at
   1 MHz against the budget of -108 dBc/Hz, and 9.3 to 9.6 ps of integrated jitter against 2 ps.
   About 98 % of the oscillator's low-frequency part came from the beta-multiplier core, whose
   noise reached the tail through pbias unfiltered. The tail carries about 37 times the pbias
   branch current, and the frequency moves about 260 ppm per mV of pbias. The core now reaches
   the pbias mirror through a 1 MΩ, 9.8 pF low-pass with its pole near 16 kHz. A transmission
   gate bypasses it while the bias starts, and a ramp of about 0.1 µA from the core current into
   1.9 pF opens the gate 10 to 15 µs after enable. With the filter alone the estimate became
   -104.5 dBc/Hz at 1 MHz, and the mirror's own two devices then made 96 % of the low-frequency
   part, so the pbias branch was widened four times to 640 µA and the tail copies it 9.4 times.
   The ``model`` bench at ss_hot then gave -109.5 dBc/Hz at 1 MHz and 2.45 to 2.67 ps of jitter,
   and with the low-threshold NMOS pair -108.7 dBc/Hz and 2.63 to 2.73 ps (runs on a copy of
   the tree, schematic fit). The oscillator makes 1.2 to 1.4 ps of it and the pump 2.0 to 2.3 ps.
   The ``vco`` rows moved by less than 0.1 % at the three corners (run with the standard pair).

Filter at the tail gate drifted
   A 1 MΩ, 9.8 pF low-pass placed directly at the tail gate drifted in transient. The tank's
   swing drives about 0.3 mA rms through that gate's capacitance, and the solver left an average
   of 0.2 to 0.6 µA on the node, so pbias fell 57 mV in the first 1.5 µs at ss_hot (schematic).
   The filter sits at the gate of the pbias mirror, which sees no swing.

Oscillator benches with the IP's tank load
   The oscillator's own decks (``oscillator.cir``, ``noise/isf.cir``, ``noise/tank.cir``,
   ``spur.cir``) load the tank with the first divider alone, without the 15 fF of wire on each
   coil end or the quadrature divider on its outputs. Loaded with ``tank_load`` from
   ``analog/output_chain.sp``, the IP's own subcircuit, the ``vco`` bench at tt read every band
   0.12 to 0.16 % lower (range 2.9125 to 3.4737 GHz against 2.9160 to 3.4794), the secant Kvco
   and its count 0.30 to 0.39 % lower, and the overlap within 0.02 %, all rows still met. The
   whole IP, however, runs about 0.1 % above the loaded deck, where it ran 179 ppm below the
   unloaded one, so the tuning's lock voltage at tt rose from 0.863 to 0.901 V against the
   0.873 V at which the IP locks. From 0.901 V the open-loop run of ``loop`` and ``incycle``
   failed its premise at tt (the varactor gate gp moved 3.0 mV in the last 30 ns) and
   ``incycle`` at ff_cold (2.2 mV). A 160 ns copy of that run showed the gates' cycle means
   wobbling by about ±3 mV with a period near 60 ns at 0.90 V, not settling, where from 0.863 V
   they moved 1.4 mV, and the same two runs gave the same figures on the merged and the
   finger-by-finger dividers. With the load the ``spur`` run also failed its premise (vtune
   -0.150 mV a cycle against 0.10), because vtune's cycle means wander by about ±0.6 mV through
   nbias from the quadrature divider's tails. The oscillator's decks were put back to their own
   load until the gap between the loaded deck and the IP and the gates' wobble are traced.

   Traced in scratch runs of the oscillator deck (band 6 at tt, one level held for 60 ns, the cells of
   the clean-clone CI run of 2c50669: schematic oscillator, coil and bias, merged extracted dividers)
   against that run's whole-IP open-loop run (transistors, the same dividers), which read
   3.209423 GHz with vtune at 0.86843 V. At that vtune the deck read 3.210615 GHz with the first
   divider alone, 3.206040 GHz with ``tank_load``, and 3.206087 GHz with the phase buffers, loop
   divider and monitor divider added too, so the rest of the output chain was not the cause. The
   deck holds vtune with an ideal source, which shorts the varactors' second-harmonic current where
   the IP's vtune sees the loop filter's R3 and C3. Given vtune through the IP's own filter, its
   vctrl end held, the loaded deck read 3.209465 GHz, but vtune's mean stood 4.3 mV above the held
   level after 60 ns (the tank's start charge leaving through R3). A 1 kΩ resistor beside the
   filter holds each level's mean within 0.4 mV and reads 3.209019 GHz at 0.86846 V, 126 ppm below
   the IP, and 3.209105 GHz (99 ppm below) when the level is held 100 ns as the IP's run is, against
   1,054 ppm below with the ideal source. Through that drive the model's tuning step read the
   drive's own 2.5 ns settling as the oscillator's (tau_fast 2.5 ns and no slow part, against 1 ps
   and 1.57 ns with a 26 % share), so the step must be put on the varactors' own pin.

   With every oscillator deck loaded so and the step on the pin (``signoff sim`` runs, one bench a
   corner, on branch ``t24-vtune``; schematic blocks with the merged extracted dividers, and the
   fitted model for ``model``, ``monitor`` and ``settle``), ``vco`` read 2.914 to 3.4758 GHz at tt, 2.781 to 3.3384 at
   ss_hot and 3.0432 to 3.6062 at ff_cold, ``spur`` -67.2, -71.9 and -63.4 dBc with its premise
   kept, ``incycle`` a count error of 0 and correction ratios of 0.935, 0.947 and 0.933, whose
   open-loop runs kept their premise at every corner, ``settle`` -5.8 ppm and 4.98 µs at tt,
   -4.8 ppm and 7.61 µs at ss_hot and +3.7 ppm and 4.55 µs at ff_cold, ``monitor`` at tt and ``model`` at tt and ss_hot their rows
   (jitter 2.52 to 2.74 ps, as before). The tuning's lock voltage at tt fell from 0.8779 to within
   5 mV of the IP's 0.8727 V. But ``loop`` at tt read its frequency error over the last
   microsecond at 20.8 ppm against ±20 (16.0 in the CI run), and its peak-to-peak TIE at 20.9 against
   15.2 ps. Its transistor run differs from the CI run's only in the presets, 0.51 mV lower,
   because the open-loop correction now starts 10.7 mV above the lock voltage where it started
   4.8 mV below. Both runs leave the oscillator 240 to 252 ppm low over the 75 ns between the
   pump's enable and the step, and the tail of that start and of the 200 ps step is what the last microsecond
   reads: the step response stood at 1.123 of the step at 1.0 µs and 1.002 at 2.0 µs, against
   1.081 and 0.993 in the CI run. The row therefore rests on the start transient that the pump's
   enable dip sets and on half a millivolt of preset, which is the margin that the review's R15
   and R10 ask to give by design. The oscillator's decks keep their own load until then; the loaded
   decks and ``benches/vtune_drive.sp`` wait on branch ``t24-vtune``.

Quadrature bench's band from a table
   ``benches/quadrature.py`` took band 7 at tt from a table fitted before the oscillator's NMOS
   pair changed. With the IP's tank load, band 7 runs at 3.1698 GHz at vmid and band 6 at
   3.2038 GHz, so the bench ran 30 MHz from the target where the calibration puts it 3.8 MHz
   away. The band now comes from a bisection over the band code at the run's own corner
   (``tuning.search_band``), as in every bench that needs one band: band 6 at tt, in 4 runs.

Oscillator level unsettled in the temperature runs
   In the first full ``make temperature``, one oscillator run at ss, 1.89 V and 125 °C held band
   1 at vhi while its bias nodes still moved 2.0 mV in the measuring window, the limit of the
   bench's premise, and the run stopped there by name. A level that moves is now held again
   from the tank's start, and one that still moves fails its run. In the final six runs the
   hold was repeated once, at that corner, and every level settled.

CML dividers
------------

Quadrature divider dead at ss_hot
   With narrow pairs the tail sat in triode (tail node at 0.17 V) and the latch gain fell below
   one. The data pairs were widened from 4 to 16 µm and the clock pairs from 8 to 32 µm, and the
   clock bias was raised to 0.65·VDD. The tail node now sits near 0.35 V.

Buffer duty across corners
   A single-inverter driver gave 48.2 to 50.8 % duty across corners, following the N/P strength
   ratio. A two-stage driver after the cross-coupled pair cancels the skew to first order.

Buffer delay mismatch
   The buffer's delay σ was 1.6 to 1.8 ps. Longer and wider devices made it worse, because the
   edges slowed down. A 3 times wider input inverter brought it to 0.75 to 0.8 ps.

Buffer duty 0.25 to 0.77 % high
   With the extracted dividers and no mismatch the four outputs ran at 50.7 to 50.8 % duty at
   tt, 50.5 % at ss_hot and 50.2 to 50.3 % at ff_cold (``signoff sim`` runs of the
   ``quadrature`` bench). The dividers' own differential outputs were at 49.99 to 50.01 %. The
   buffer's resistor holds its input at the mean of the first inverter's output, not at its trip
   point, so that inverter's duty follows trip/VDD, and with P/N 2 (trip 0.838 V) it ran at
   47.3 %. The later stages push the other way and only partly cancel it.

   Widening the input inverters' PMOS from 12 to 18 µm (P/N 3) centred the duty (50.22 to
   50.27 % at tt, 49.75 to 49.79 % at ss_hot, 49.82 to 49.88 % at ff_cold), but in the first
   clean-clone CI run of this landing it raised the buffer's share of the jitter estimate at
   ss_hot from 0.37 ps to 0.63 ps, because the first stage's noise is amplified by every
   stage after it, and together with the extracted dividers it broke the whole IP's operating
   point at ff_cold (see Whole IP, Operating point at ff_cold with the drawn dividers). The
   buffers went back to P/N 2. The offset is inside the duty row, and centring it at the
   driver, whose noise is not amplified, was not tried.

MIM plates too close
   The first drawing of the dividers put the two coupling capacitors 1.0 µm apart, and Magic's
   full rules (capm.2b, capm.11) refused it in the first ``signoff run signoff/cml_div2.toml
   --only drc``. XCCP was moved up to leave 1.6 µm.

Output lines on metal 4
   The two output lines left the cell 0.2 µm apart, under met4.2's spacing. They now run on a
   1.0 µm pitch, still side by side and of equal length.

Latch rows far from a tap
   The data and regenerative rows lay more than 15 µm from a substrate tap (LU.2). A tap column
   was added between the master and slave latches.

Buffer resize broke the ff_cold operating point again
   A buffer with 1.5 times the input and restore stages and a doubled driver cut the buffer's
   share of the spacing σ from 0.44 to 0.37° (one-device sensitivity runs at tt, extracted
   dividers), but the ``incycle`` open-loop deck at ff_cold lost its operating point (gmin and
   source stepping failed), as the P/N 3 input stage did before. The buffer was reverted. The
   quadrature divider's clock pairs give at least 0.44° of the σ by themselves, so the row's
   true σ is near 0.6°, and a larger pair needs new layout.

Junction area counted M times by Magic's merge
   ``ext2spice merge aggressive`` writes a merged device as ``M=k`` and puts the whole junction
   area and perimeter of each node on that one device, and ngspice multiplies ad, as, pd and ps
   by M again, so a merged divider node carried 4 to 9 times its area (each quadrature output
   21.1 against 5.3 µm²). ``make layout`` now extracts finger by finger and merges the parallel
   fingers itself (``layout/merge_fingers.py``): each merged device carries ``M=k mult=k`` and
   its fingers' summed ad, as, pd and ps on each node divided by k, so every node keeps its
   area (5.28 µm² on each quadrature output, 22.45 µm² on tm). The spacings without mismatch
   then agree with the finger-by-finger netlist's within 0.0003° at tt.

Tracker
-------

Tracker drifted while frozen
   The first hold switch (PMOS 1.68 µm) leaked at 125 °C through the parking resistor into
   vtrack, 0.22 mV/ms while frozen (``track`` bench, ss_hot). A minimum switch gives 0.018 mV/ms.

Comparator hysteresis too large
   A 0.6/2 µm sink in the window comparator gave 13 to 16 mV of hysteresis. A 0.42/3 µm sink
   gives 8.7 to 12.7 mV.

Parking slower than planned
   The parking path uses 750 kΩ, not 500 kΩ, to keep the noise on vtrack under 3 nV/√Hz above
   500 kHz at 125 °C (2.2 to 2.4 nV/√Hz). A 0.5 V step then takes about 150 µs to settle to
   0.1 mV, and vpark itself needs 70 to 90 µs after enable, which the calibration must wait.

Parked vtrack moved by the tank's start-up
   With the tracking varactors in the oscillator (work branch, not on main), the tank's start-up
   moved the parked vtrack by 14 mV in 160 ns, the change of the varactors' channel charge into
   20 pF, which then recovers through the 750 kΩ park path with a 15 µs time constant (scratch
   rerun of the ``incycle`` tuning deck at ff_cold, schematic). Short oscillator runs then start
   unsettled, and at ff_cold the band scan and the band run disagreed by about 1 %. Not fixed
   yet: vtrack needs a settled start and a place among the premise probes.

Tracking span sized for a drift the flat tail did not reach
   The first tracking pair (5 pF, 300 µm a side) spans 4.6 to 5.1 % in band 7. With the flat
   tail the fixed-band drift from -40 to 125 °C is still 1.6 to 2.5 %, not the 1.3 % expected,
   and ss at 1.71 V needs 6.3 % with the band step. The pair was enlarged 1.5 times and the
   fixed MIM cut to 0.68 pF (scratch runs, schematic, work branch).

Multi-modulus divider
---------------------

No swallow
   Every modulus came out as 4 or 8. In the swallow flip-flop the clocked PMOS sat at the rail,
   and charge left on the stack pulled the first stage up when modout fell during the high clock
   phase. The clocked PMOS now sits next to the output node in both flip-flops.

Kit flip-flops in the modulus register
   The four dfxtp_1 and their clock buffer were about 100 of the divider's 222 instances. The
   register is now four TSPC bits of 13 own devices, loaded on the rising edge of mod1, with a
   keeper on the output node, and the divider has 172 instances. Without the keeper the floating
   node of a bit drifted 0.37 V in 200 ns at ss_hot and 0.72 V in 19 ns at ff and 125 °C. With
   the clocked PMOS of the output stage next to VDD the inner node coupled into the floating
   stage and a bit failed to flip at ff_cold, so the data-gated PMOS sits next to VDD. The
   latest word change that still works is 3.7 ns after the out edge at ss_hot, against 0.5 ns
   in the IP.

Range extension
   With the usual OR-gate extension the unused last cell runs on in an arbitrary phase, so the
   first long cycle after short ones can end early. This was found by analysis. The last cell's
   clock is gated low, and the cell stops in the state where a long cycle starts.

Detector and pump
-----------------

Pump current 4.7 % low
   The diode reference sat at 1.1 V of source-drain voltage while the cascoded outputs sat at
   0.22 V. The reference leg is cascoded, with its cascode bias from a separate plain leg so that
   no start-up loop forms.

DN short of UP at code 1
   The unit cells and the reference used different finger widths, so the narrow-width terms of
   the model differed. Every device type now has one finger width, with the bit weight as the
   finger count.

Bleed ratio across corners
   Narrow bleed fingers gave a ratio of 0.26 that drifted from 0.28 to 0.32 across corners. A
   separate bleed reference of three units into ten DN-sized fingers gives 0.297 to 0.305.

Reference line kicked by the pump enable
   Enabling the pump switches on the cascodes of every trimmed cell at once, and the gate line
   of the UP sources (iref_cp) dips by about 100 mV and takes some 40 ns to recover, so the
   first cycles after the enable deliver too little UP charge. An in-lock run that counted the
   ten cycles right after the enable ran 660 ppm off target at ff_cold, and at tt C1 lost about
   16 mV. The cause is the pump's enable, which switches the cascodes of every trimmed cell at
   once: the UP sources' drains kick the reference line through their gate-drain capacitance,
   the bleed and DN copies follow the line at once, and UP can't, because its switch needs
   about 0.45 V above vctrl. The benches enable the pump before reference edge 0 and run the
   closed loop for 160 ns once. The ``loop`` bench raises the presets by how far C1 falls in
   that run. The ``incycle`` bench counts from edge 4, while vctrl is still some 10 mV low
   from the enable (see "Counted cycles in the enable's dip"), so it raises the presets by the
   frequency error of that run over the same ten cycles. In the product the pump is enabled once, at loop closing, so the transient costs a
   few microseconds of settling there. The cells' cascodes now follow the trim alone, and
   ``en`` steers UP, DN and the bleed between vctrl and the dummy branch, so the cells never
   stop. The benches' enable runs and preset corrections are gone. In the in-lock runs iref_cp
   now moves by at most 0.003 mV in its cycle means after the enable.

Enable at the detector
   The first form of the enable repair held the detector's flip-flops in reset through a new
   ``en`` pin on ``pfd``. The detector's ports are fixed by the plan, and the block check
   refused it. The steering is now inside the pump: a series switch on ``en`` between the
   cells and each steering pair of UP and DN, and a path that takes the cells' current into
   the dummy while the pump is disabled.

Enable switches in each branch
   The first pump with ``en`` at the steering put a series enable switch in the vctrl branch of
   UP and of DN and an always-on twin in each dummy branch. The ``settle`` bench at ff_cold
   (``signoff sim``, schematic) then read the output's 1 µs frequency error wandering by about
   ±20 ppm from window to window, and 20.3 ppm at the end against ±20, where the landed pump
   wandered by about ±11 ppm. One series switch between the cells and each steering pair, so
   that both branches share one switching node as before, brought it back to about ±11 ppm
   (11.7 ppm at the end in ``signoff sim``, 6.6 ppm in the clean-clone CI run of 440e1f6).

Phase search of the spur bench at ff_cold
   With the repaired pump the ``spur`` bench at ff_cold (``signoff sim``, schematic) failed its
   premise: vtune drifted 0.154 mV a cycle against 0.10. Its phase search had stopped at half
   the drift limit judged on the whole filter's capacitance, where a charge left each cycle
   moves C2 and C3 first. The search then judged the charge on C2 and C3 and took four runs
   instead of two; vtune drifted 0.087 mV a cycle and the spur read -62.9 dBc. Its first step
   had used the nominal unit current, 56.0 µA at ff_cold where the pump gives 64.5 µA, so the
   secant needed more runs. The bench now measures the UP current at the corner and trim with
   vctrl at the lock voltage (two operating points of the pump fit's deck) and moves the lag
   once by the first run's charge over that current. The second run is the measured one and
   its premise judges it. In ``signoff sim`` runs at each corner (schematic, 2 lock runs each)
   vtune drifted 0.009 to 0.019 mV a cycle against 0.10, and the spur read -67.4, -72.7 and
   -62.8 dBc at tt, ss_hot and ff_cold, in 346 to 389 s of CPU a corner.

Dummy buffer starved when cold
   The buffer that holds vdum at vctrl had an NMOS input pair (10 by 0.5 µm a finger) on a
   two-unit tail. In a DC sweep of the pump and its bias block at 1.71 V with trim 15, vctrl at
   0.50 V left the tail 1.1 % of its nominal current at ss and -40 °C and 15 % at tt and 27 °C,
   and it reached 90 % only near 0.75 V when cold. A slow buffer lets vdum stray from vctrl in a
   cycle without an UP pulse, and the steering nodes then dump that difference into vctrl at the
   next edge. A low-Vt NMOS pair still left 23 % at 0.50 V at ss and -40 °C, because its Vgs
   there is about 0.56 V. A PMOS pair of the standard device on a two-unit tail, folded into
   the same loads, covered the low end but left a gap near 0.60 V at ss and -40 °C, where the
   two tails carried 18 % and 30 %. The PMOS pair is now of the low-Vt device, so it conducts up
   to about 0.75 V when cold and overlaps the NMOS pair. From 0.45 to 1.25 V at ss and tt at
   -40 °C and ff and tt at 125 °C, one of the two tails carries at least 96.5 % of its nominal
   current, and vdum stays within 2.3 mV of vctrl up to 1.20 V (scratch DC sweeps, schematic).

Dummy buffer overrun by a held DN
   A missing reference edge holds DN on, so for as long as the edges stay away the whole UP
   current flows into vdum and none of the DN current leaves it. The buffer's output sink was
   a fixed 8 units, less than UP at any trim the loop uses, so in ``make pump-buffer``
   (schematic, 1.71 V, ten reference edges removed at trim 31) vdum ran to the rail, and the
   first edge after they returned put 45 to 70 % of a cycle's bleed charge into vctrl at
   0.50 V. The sink is now 64 units, twice the top trim, with XMb5 widened to the same current
   density as its mirror load and the hold capacitor raised to 16 pF. A nulling resistor of
   10 kΩ then let vdum overshoot a falling vctrl step by 28 % at ff and 125 °C, so it is 3.3 kΩ.
   vdum now strays at most 33 mV through ten missing reference or divider edges and the
   returning edge puts at most 1.6 % of a cycle's bleed charge into vctrl, for 0.45 mW more.

Cascode line pulled up at ff and 125 °C
   With the gate-line bypass open, as in lock, the pump's UP current at ff, 125 °C and 1.71 V
   read 25 % below DN at every trim (47.3 against 63.4 µA at trim 15), so the bleed came to
   0.40 of UP. The switches of each trim bit that is off hold the cascode gate at VDD, and their
   PMOS at zero gate drive leaks about 0.1 µA from there into the filtered pcas line, which
   its 2 MΩ turned into 220 mV. ss at 125 °C and every cold corner leak far less, and the
   sign-off corners did not show it. The two cascode lines now have 100 kΩ. A cascode gate's
   noise reaches the output little, so the lower corner (160 kHz with 10 pF) costs little. In
   scratch DC sweeps with the bypass open (schematic, trims 9 and 20, vctrl 0.50 to 1.20 V, at
   tt, ss_hot, ff_cold and the crossings ss and tt at -40 °C and tt and ff at 125 °C) the bleed
   holds 0.2994 to 0.3018 of UP and DN matches UP within 0.56 %. The
   ``make pump-buffer`` target repeats the check at trim 15 at its four corners.

Dummy branch pulled up
   The buffer's output sink could not absorb the UP current steered into the dummy branch, and
   vdum rose to 1.09 V when fb led. The sink was doubled and the PMOS output stage widened.

Skew of up and upb
   One extra inverter on the odd path gave 75 ps of skew on the reset edge. That inverter and the
   cross-coupled latch are now inv_2 strength, which left 26 to 45 ps with the kit's inverters
   and leaves 23 to 29 ps with the detector's own drivers.

Detector drivers of kit inverters
   The kit's inv_4 is eight transistor instances, one a finger, and the whole IP's run time is
   set by the number of instances. The drivers, latches and reset delay are now the detector's
   own devices with the same finger count, which takes the detector from 136 to 88 instances.
   The reset delay of the two own stages is 342, 460 and 254 ps at tt, ss_hot and ff_cold. The
   charge curve keeps its slope and has no dead zone, but shifts by about -1 fC a cycle, which
   moves the lock point 11 to 19 ps later. The cause of that shift is not found.

Pump noise at the jitter corner
   The pump's output noise in lock, weighted by its duty, is 11 to 16 pA/√Hz at 100 kHz, and
   the always-on bleed gives about 9.6 pA/√Hz of it at ss_hot. It adds 2.0 to 2.3 ps to the
   integrated jitter (``model`` bench at ss_hot, schematic fit), more than the 0.7 ps budget.
   With the model's sums corrected (each shared line's noise through every switch state's
   signed transfer before squaring) the same pump gives 1.46 to 1.63 ps, of which the bleed's
   reference line gives 1.17 ps and its fingers 0.95 ps. Every mirror gate line (iref, nbias,
   nbleed, pcas, ncas) is now low-passed by 2 MΩ of res_high_po and 50 pF (10 pF on the
   cascode lines, whose resistor later fell to 100 kΩ, see Cascode line pulled up at ff and
   125 °C) with a bypass that ``fast`` closes, and the bleed's fingers and reference are
   long and narrow (1 µm by 4 µm a finger, the same area) so that they run in strong
   inversion. The pump's noise at 100 kHz falls from 9.5 to 4.0 pA/√Hz and its share of the
   jitter to 0.70 to 0.77 ps (``model`` bench at ss_hot through ``signoff sim``, schematic fit).
   The bleed's ratio stays within 0.2981 to 0.3024 of UP from vctrl 0.50 to 1.20 V at ss_hot,
   tt and ff_cold at trim 11 (a scratch DC sweep of bias and pump).

Bias
----

Op-amp tail out of headroom
   With its body at VDD the PMOS input pair of the reference op-amp needed about 1.28 V of gate
   drive, because the kit pfet's threshold is near 1 V. The pair sits in its own well, tied to
   the tail, and is wide enough to run in weak inversion.

Op-amp offset
   The five-transistor op-amp had −3.4 mV of systematic offset, because its mirror diode sat
   0.26 V below the output. Long loads (W = 4, L = 8) bring it to −0.5 mV. Larger input devices
   brought the random offset σ from 2.3 to 1.0 mV.

Core current off target
   With Rs made of two reference units the core ran at 17.5 µA. Rs was trimmed by length to
   give 20 µA. A longer core NMOS pushed the K device towards triode at 1.71 V and was reverted.

Forcing switches
   Switches with L of 0.3 or 0.5 µm had 12 to 40 kΩ of on-resistance near 1 V. L = 0.15 was kept.

Whole IP
--------

Run time of the whole IP
   The first whole IP had about 900 transistor instances with the kit cells expanded, took 4.7 ms
   of CPU a Newton iteration on a quiet core of this machine and needed about 4.2 iterations a
   time point. Only the instance count and the number of points move that figure: static
   devices cost as much as switching ones, and a maximum step above 12 ps with ``xtrtol=7`` gave
   fewer points but more iterations and rejected steps. The monitor divider lost its modulus
   register and gates (it is fixed at 8), the detector its kit inverters, and the MMD its kit
   flip-flops.

Operating point at ff_cold
   At ff_cold the operating point of the whole IP fails both gmin and source stepping, and
   ngspice falls back to a transient operating point that takes longer than a 70 ns run at tt.
   The tuning deck (bias, oscillator and first divider) converges at the same corner. The same
   deck without the ``.ic`` that unbalances the tank by 0.2 V converged by source stepping, so
   that initial condition is the cause. A scratch run with a 200 µA, 0.3 ns current pulse into
   the tank in its place converged the same way, and the tank reached full swing within 2 ns.
   Every bench now starts the tank with that kick, and the whole IP converges by source stepping
   at ff_cold in about 35 s.

   With the follower and slow error amplifier on vvar (see Oscillator), the whole IP at ff_cold
   failed again: gmin stepping, ngspice's default dynamic source stepping and then its
   transient operating point all failed, with Newton's last iterate far outside the rails. Source
   stepping in 100 fixed steps converged at ff_cold with one preset and not with the next, where
   the transient operating point gave a different divider state on each pass and alternated
   with the co-simulated modulator's clock until ngspice gave up. A larger gmin (1e-10) did not
   help. With a 10 GΩ shunt from every node to ground (``.options rshunt=1e10``, 0.1 nA at
   1 V), the open-loop deck's operating point converged at tt, ss_hot and ff_cold with two
   presets. The likely cause, not proven, is the dynamic nodes of the TSPC divider, which have
   almost no DC path at -40 °C. The shunt loads vctrl with about 0.1 nA against the pump's
   56 µA, a static phase offset below 1 fs.

Operating point at ff_cold with the drawn dividers
   With the extracted dividers and the buffers at P/N 3, the ``incycle`` bench's open-loop run at
   ff_cold stopped on "Too many analog/event-driven solution alternations" in the first
   clean-clone CI run of this landing. Gmin and source stepping failed, and each transient
   operating point gave another divider state, which the modulator's clock bridge passed on as
   an event, so ngspice solved again. Scratch runs of the same deck converged by source stepping
   with the schematic dividers, or with the extracted dividers and the buffers at P/N 2.
   ``.options noopalter`` let the transient operating point finish, but that operating point
   ignores the ``.ic`` on the filter, which started at 0.26 V instead of 0.84 V, and the bench's
   presets then ran away (13 V). More gmin or source steps and more iterations did not help.
   The buffers went back to P/N 2 and the deck to its previous options.

Reference spur run at ff_cold with the merged dividers
   In the first clean-clone CI run with the merged dividers (58a583d; schematic blocks with the
   merged extracted first divider), the ``spur`` bench at ff_cold
   stopped with "the phase search left the reference period". Its operating point had failed
   gmin and source stepping, and ngspice's transient operating point ignored the ``.ic`` on
   the filter: vctrl started at 0.200 V instead of the preset 1.009 V and the detector in its
   DN state, so the pump drained the filter whatever the divider's phase (-103.2 fC a cycle at
   3.0 ns of lag, -101.6 at 4.9 ns). The deck now has the whole IP's 10 GΩ shunt on every node
   (see Operating point at ff_cold), with which source stepping converged and vctrl started at
   its preset, and the bench fails a run whose filter nodes do not start within 1 mV of their
   presets.

Settling run past its own guard
   In the same CI run the settling run's ngspice took 1,455 s at tt and ran past the bench's own
   25-minute guard at ff_cold, because the analog configurations and the 20 quadrature samples
   now share the cores with it. The guard is now 50 minutes, under the bench's 60.

Settling run without clk_i's analog path
   clk_i's analog path (the clock bridge into 50 Ω, two kit inverters, 100 fF and the MMD's
   pin devices) drives nothing in the settling run's loop, so a copy of the bench kept it in
   the open-loop run only, to time it, and left the bridge alone in the closed-loop run, so that
   its edges still bound ngspice's steps where the logic acts (a scratch copy of the bench,
   one run a corner; schematic blocks with the fitted behavioural oscillator and divider, the
   fit on the merged extracted dividers). The closed-loop run took 233,673 time points
   and 485 s of CPU at tt against 278,285 and 682 s, with one time reversal of 2.1 ps. But the
   divider's edges came later against the clock: from the bridge to div_clk 481.6 against
   480.3 ps at tt and 593.7 against 588.6 ps at ss_hot, where the clock path itself timed
   317.3 ps in both, so the logic's output events lag the analog time by up to 5 ps once the
   inverters no longer hold the steps short. At ss_hot the bench's own check then read clk_i
   to div_clk 11.1 ps from the fitted delay, past its 10 ps, and the run failed. At tt the
   settling time moved from 5.17 to 5.91 µs and the final mean of the output's time-interval
   error by 10 ps, with the frequency error at -0.8 against -6.7 ppm; at ss_hot the settling
   time, taken from the copy's saved run after its check had stopped it, was 7.463 µs in both,
   and the copy read 4.97 µs at ff_cold. The settling time therefore moves by
   up to 0.7 µs with the time steps alone, which is near the 0.54 µs left at ss_hot. The
   product's bench keeps the path.

Settling figures differ between two runs of one deck
   The two clean-clone CI runs of this landing (58a583d and 2c50669, whose settling bench and
   decks are the same; schematic blocks with the fitted behavioural oscillator and divider) gave
   the same settling run at tt (278,285 time points, 5.17 µs), but at
   ss_hot 258,644 against 258,643 points and a settling time of 7.333 against 7.463 µs, and at
   ff_cold 297,595 against 297,731 points, -1.67 against +1.69 ppm and 4.34 against 4.45 µs.
   The co-simulation is not bit for bit repeatable, and its figures move by about 0.13 µs
   between runs, besides the 0.7 µs that the time steps alone can move them (see the entry
   above). Not traced; the settling row's margin at ss_hot (0.54 µs) is to be widened by design.
   A third clean-clone run (1e0b0c4, the same settling deck with a preset check and an earlier
   runaway watch that a clean run never reaches) gave 278,285 points and 5.17 µs at tt, 258,643
   points and 7.463 µs at ss_hot, and 297,649 points, -0.60 ppm and 4.38 µs at ff_cold.

Shorter oscillator characterisations
   A scratch copy of the 16-band characterisation at five vtune levels (schematic oscillator,
   coil and bias, merged extracted first divider) started the tank with a
   5 mA kick of 0.3 ns, which puts it near full swing at once, and held each level for less
   time. With holds of 25, 15 and 5 ns (first level, each further level, measurement) it ran in
   64 to 75 s of CPU against 110 to 127 s, but the held frequencies moved by up to 87 ppm at tt,
   98 at ss_hot and 146 at ff_cold from the 60, 25 and 10 ns of the product; with 35, 20 and
   8 ns, by up to 52 ppm at tt and 67 at ss_hot, in 86 to 89 s. The gap is largest at the
   first level and shrinks level by level, so the slow part is the drift after start-up, not
   each level's settling. 50 to 150 ppm is 1.3 to 4 mV of lock voltage, where the open-loop
   runs of the whole IP already failed their premise for a shift of 37 mV with the tank's load
   (see Oscillator benches with the IP's tank load) and the bands' own figures feed every
   model row. The characterisation keeps its holds.

Loop's last microsecond without the enable dip
   With the enable repaired and nothing else changed, the ``loop`` bench at tt (``signoff sim``,
   transistors with the merged extracted dividers) read 25.6 ppm over the last microsecond
   against ±20, and the ``incycle`` bench at ff_cold failed its premise (the late run 393 ppm
   off target). Two errors of the presets, which the enable dip's corrections had been hiding,
   set both. The open-loop run moved the tuning run's lock voltage by the tuning run's Kvco,
   which missed the whole IP's local Kvco by enough to leave the counted cycles 212 ppm off at
   ff_cold. And the varactors draw about 0.2 µA of DC from vtune in lock (0.05 µA from an
   ideal source, 0.15 µA through R3 and C3 in an oscillator deck, where the second harmonic
   on vtune rectifies), which the pump supplies through R3, so C1 and vctrl sit 2 to 3 mV
   above vtune. The closed loop then had to raise C1 by about 2 mV, and the step's tail read
   that slow move. A second open-loop run now starts from the first one's correction and runs
   300 ns, and over its last 150 ns vtune drifts by a few millivolts as that current builds,
   so a line through the frequency against vtune gives the local Kvco and the lock voltage,
   and vctrl less vtune, fitted with a term in vtune's slope, gives the offset by which C1 is
   preset above vtune. The pump supplies that current in lock, so the divider lags by the
   current's share of Ip times the period more than the bleed alone asks (38 ps at tt and
   58 ps at ff_cold). Without that lag the in-lock runs at ff_cold still counted 162 ppm low,
   with it 65 ppm (``incycle`` through ``signoff sim``).

   The current builds up over some 100 to 200 ns after the tank starts, so no preset is the
   lock state from the first point, and the ``loop`` bench at tt (``signoff sim``) reads its
   rows against the choice:

   .. list-table::
      :header-rows: 1

      * - Presets
        - Last microsecond (ppm)
        - Agreement (%)
      * - C1, vctrl and vtune at the open-loop lock voltage, one Newton step
        - 25.6
        - 10.6
      * - C1 and vctrl above vtune by the offset
        - 14.4
        - 17.9
      * - C1 above vtune, vctrl with vtune, the reference placed with the lag
        - 11.9
        - 23.4

   The ``loop`` bench uses the second, and the ``incycle`` bench, whose counted cycles fall
   inside the build-up, the third. The agreement row's margin rests on that choice
   (``case_loop_margin``).

Lock row read the step's own tail
   The ``loop`` bench read the lock row over the last microsecond of a run that ended 2.2 µs
   after a 200 ps reference step, where the model of its own fitted lock point still puts the
   step's frequency tail at about 9 to 12 ppm through the 77 kHz zero. The row then measured
   that tail and the presets' error, not the hold of lock. The bench now prints the model's
   tail over the row's window and fails a run where it exceeds a quarter of the row (5 ppm).
   Two ``signoff sim`` runs at tt, side by side on the same code (schematic with the merged
   extracted dividers), chose the step:

   .. list-table::
      :header-rows: 1

      * - Step, run after it
        - Model's tail (ppm)
        - Last microsecond (ppm)
        - Agreement (%)
        - Bench CPU (s)
      * - 50 ps, 2.2 µs
        - +3.11
        - 12.6
        - 18.0
        - 1,726
      * - 100 ps, 2.7 µs
        - +4.68
        - 3.4
        - 15.6
        - 2,024

   With 50 ps the start's own drift (clk_i moved 60 ps from before the step to the last
   microsecond) outweighs the step, and the agreement keeps 2 % of margin. The bench uses
   100 ps and 2.7 µs.

Operating point with the pump's filtered lines
   With the gate-line filters in place and the bypass open, ngspice found no operating point
   of the whole IP at ff_cold (gmin and source stepping failed, and the transient operating
   point alternated with the co-simulated modulator until ngspice gave up). With the bypass
   closed it converged by source stepping. The benches hold ``cp_fast`` high from the start,
   as the logic does until the trim is loaded, and release it at 5 ns, before the pump is
   enabled. The in-lock runs release it half a cycle after reference edge 2, in lock, and
   print how far the filtered lines and vctrl move.

Runaway watch ending at 3 µs
   The third try at the fourth review's 180 CPU-minutes. The settling run's watch armed from 2 µs
   and ended a run that had stayed over 5,000 ppm off for 1 µs, so the UP/DN swap's fault ran
   3 µs of closed loop at every corner (174 s of ngspice at tt in the clean-clone CI run of
   2c50669; schematic blocks with the fitted behavioural oscillator and divider). In that run's
   clean settling runs the output stayed within 651 ppm of its end
   from 0.5 µs on at every corner, and the swapped pump was past 5,000 ppm from 0.06 to 0.09 µs
   on, so the watch now arms from 0.5 µs with a 0.5 µs window. In the clean-clone CI run of
   1e0b0c4 the fault's closed-loop run at tt took 24,085 points and 62 s, its three corners
   14.0 CPU-minutes against 18.7, and the fault was still caught (-11,646 ppm at tt). The run
   as a whole printed 257.5 CPU-minutes against 253, because the same benches read 1 to 8 %
   more CPU than in the run before (the spec group 219.3 against 211.0 CPU-minutes), so the
   saving is smaller than the spread between two runs, and the 180 CPU-minutes stay out of reach
   without the pump's enable repair (R10), which takes the enable and second timing runs out of
   ``incycle`` and ``loop``.

Output low after the pump starts
   A shortened copy of the ``loop`` bench (0.5 µs at tt, run outside the project) started within
   5 ppm of 3.21 GHz with the pump off. Once the pump was enabled the output ran about 2,000 ppm
   low, while the mean of vtune rose by only 5 to 35 mV and the loop pulled in slowly. The cause
   was the varactor bias settling for 100 ns (see Oscillator), not the pump: the oscillator was
   still falling when the pump started.

Open-loop runs before every closed-loop run
   The first ``loop`` and ``incycle`` benches ran the whole IP open loop for 70 to 100 ns up to
   four times, to correct the lock voltage and to find the divider's phase, which cost 20 to 30
   minutes before the measured runs. One open-loop run of 100 ns now corrects the lock voltage,
   and a short timing run of 80 ns from the measured run's own presets gives the divider edge
   that the reference is placed from (see the next entry).

Divider start depends on presets
   With the reference placed from the divider edge of one open-loop run, the closed-loop runs
   found their divider edges about 0.9 ns (three oscillator cycles) away from it, although
   their presets differed by only a few millivolts (local ``loop`` and ``incycle`` runs,
   schematic). The TSPC divider's first cycles after the operating point depend on where the
   tank starts, so its phase is not a smooth function of the presets. The first whole-loop run
   at tt (attempt 1 below) started with that misalignment. Every measured run now has a timing
   run of 80 ns from exactly its presets, and the run fails when its divider edge lies more
   than 10 ps from the timed one.

Tank start charge on the filter
   The tank's start and the first divider cycles push about 60 fC into the filter through the
   varactors and the pump's junctions before the pump is enabled. With vctrl and vtune preset
   at C1's voltage, vctrl sat 8 mV above C1 when the pump started, and the loop needed more
   than its window to bleed the charge off (attempt 2 below). The in-lock runs of the same
   landing (local ``incycle`` runs, schematic) ran 350 to 390 ppm below their target (premise
   300 ppm); the enable's dip (see "Counted cycles in the enable's dip") turned out to be the
   larger part of that. The open-loop run now measures that charge as the sum of C·(V − preset)
   over the filter's capacitors, and vctrl and vtune are preset below C1 by that charge over
   C2 + C3.

Window means over a nominal span
   The open-loop run's filter voltages and the enable run's C1 were averaged by dividing the
   integral over the samples inside a window by the window's nominal length. The samples of a
   30 ns window span a few picoseconds less, so each mean read about 0.3 mV low at 0.76 V. On
   C1's 123 pF that hid 37 fC of the tank's start charge at tt (25 fC read instead of 63 fC in
   the open-loop run of a local ``incycle`` run, schematic), so vctrl still stood 5 mV above
   C1 when the pump started, and the enable run's C1 read 0.65 mV lower than it was, which
   raised the presets by that much too. Means are now taken
   over the span that the samples cover.

Gate drift read from part of a tank cycle
   The settled-bias check of the open-loop runs and of the ``loop`` bench's last microsecond
   took each node's mean over a fixed 10 ns at each end of a window. The varactor gates swing
   1.0 V peak to peak at the tank's frequency, and 10 ns holds 32.1 cycles at 3.21 GHz, so each
   mean depended on the tank's phase at the span's start. In a clean-clone CI run of a1f5363
   (schematic blocks, merged extracted dividers), ``incycle`` at ff_cold stopped with gp moving
   −2.0 mV over 150..300 ns against the 2 mV limit. Its bench code was that of c35acac, whose
   CI run passed. A rerun of the bench alone stopped the same way, and its record reads −2.03 mV
   for gp and +1.92 mV for gn, but 0.03 and 0.04 mV with the spans cut to whole tank cycles.
   The spans are now cut so, and the limit stays 2 mV. Whether the gates' wobble described
   under Oscillator benches with the IP's tank load came from the same cause was not checked.

Counted cycles in the enable's dip
   With the presets raised by C1's fall in the enable run, the in-lock runs at tt (a local
   ``signoff sim`` run of the ``incycle`` bench, schematic) ran −218 ppm (on time), −55 ppm
   (early) and −376 ppm (late) off target over the ten counted cycles, so the late run failed
   the premise. The enable's kick pulls vctrl about 10 mV below C1 for 60 to 80 ns, and the
   counted cycles (reference edges 4 to 14) lie inside that dip, while C1 itself loses only
   0.3 mV. The presets are now raised by the enable run's own frequency error
   over the same ten cycles, through the local Kvco.

   A first try moved the reference instead, by the net charge per cycle that the enable run's
   filter capacitors gained after the dip, over the pump current. Two such runs at tt whose
   presets differed by 6 mV read −0.13 and −3.04 fC a cycle at nearly the same lag, so that
   charge still held the loop's own transient and was no measure of the pump's balance. Used
   together with the frequency shift it would have counted the dip twice, and it was dropped.

Whole loop at tt: attempts
   Attempt 1 (reference placed from one open-loop run, divider misaligned by about 0.9 ns):
   4.45 ppm over the last microsecond, 6.15 ps peak to peak, settled in 0.567 µs, 3,750 s of
   CPU at 18.8 ms a point. The rows were met, but the run did not start where the bench says
   it starts, so it is not taken.
   Attempt 2 (divider timed from the run's own presets): 31.1 ppm, 32.1 ps, 1.13 µs, 3,430 s of
   CPU at 17.2 ms a point. The tank's start charge held vctrl above C1 and the frequency row
   was missed.
   Attempt 3 (presets below C1 by the measured start charge): 18.9 ppm, 18.9 ps, 0.465 µs,
   1,460 s of CPU at 7.3 ms a point, all three rows met, but the start charge read 25 fC
   instead of 63 fC and the enable shift 0.65 mV high (see "Window means over a nominal
   span"). With the means corrected the same bench gave 10.4 ppm, 14.0 ps and 0.431 µs in
   1,387 s of CPU at 7.0 ms a point (local ``signoff sim`` runs at tt, schematic).

Tuning deck against the whole IP
   At the same vtune and time step the whole IP ran about 600 ppm slower than the tuning deck of
   bias, oscillator, coil and first divider, mostly from the estimated wire loads on the tank
   nodes. The lock voltage is therefore corrected on the whole IP.

Correction ratio below one
   The ``incycle`` bench reads a correction ratio of 0.64 at tt and 0.80 at ss_hot, where a
   correct loop should give 0.9 to 1.1. The predicted response uses the loop filter alone, but
   vtune also carries about 1 pF of varactor and vctrl the junctions of the pump and the forcing
   switches. The ratio is inside the row. The network should be fitted on the loaded node.
   Once the varactor bias was settled (see Oscillator) and the runs started on target, the
   same measurement read 0.92, 0.89 and 0.97 at tt, ss_hot and ff_cold: the low ratios came
   mostly from the drifting oscillator, and the loaded node accounts for the rest.

Model and logic
---------------

Logic bench stalled at ff_cold
   In the clean-clone CI run of 440e1f6 the ``monitor`` bench at ff_cold did not finish in its
   30 minutes: the logic's first word never ended its calibration. The edge model splits an
   advance where the control voltage crosses a level of the oscillator's tuning table, and the
   forced taps are such levels. Settling onto a tap, the voltage could cross the level by a
   rounding error on every step, so the bisection gave steps of 1 fs and the advance never
   ended. Which fitted tables do it is a matter of rounding: that run's oscillator, pump and
   filter fits together stalled it, and any two of them with the older table did not. A crossing
   closer than 1 ps is now taken whole, because the table's segments meet at the level. With the
   fix the same logic run with that run's fitted table ended all three words.

Lock detector missing slips
   The first lock detector kept one base value of the difference between divider and reference
   edges. When the difference dithered between two values it could not see one slip, and two
   slips left lock set (``tests/test_rtl_lock.py``). Lock is now declared after two 1,024-cycle
   windows whose differences span at most one count and hold the same set of values, and a
   running distance of 2 from that set drops it.

Unknown stopped clock domains
   A testbench that set rst_n low in its declaration gave no reset edge, so the div_clk domain,
   whose clock is stopped while the bias is off, stayed unknown and lock was never declared
   (``tests/test_rtl_ctrl.py``). Reset is asserted by an event at time 0.

Band at a near tie
   At N = 34 the logic chose band 2 while the model, on whole counts, tied and kept band 1.
   Band 2 is the nearer by exact frequency, so the test expects the nearest band by frequency.

Divider fit at ff_cold
   The 60 ns divider run held the divider's start-up period among its last three modulus-12
   periods (8.001, 12 and 12 clock cycles), and the fit stopped. It now checks the last two.

Slow fits
   One DC sweep over four copies of the bias and pump needed dynamic gmin stepping at every
   point and took 4 min 38 s at tt. One operating point for each of 97 points takes 57 s. The
   divider fit took 179 s for 100 ns at a 5 ps step, and takes 61 s for 60 ns at 10 ps.

Oscillator of the settling run
   A B-source oscillator at a 100 ps maximum step gave 50 ps of spread in its time-interval
   error at a constant vtune. The settling run uses an XSPICE oscillator whose edges are queued
   at computed times, with 0.14 ps of spread. vtune moves 0.16 mV from its preset when the
   operating point is released (+5.7 ppm), so the open-loop check compares the oscillator with
   its commanded frequency.

Spur run not in steady state
   With 40 reference cycles the ``spur`` run at ss_hot ended with vtune still drifting
   0.116 mV a cycle, against 0.1 mV, because the filter's slowest mode (about 126 ns) was still
   relaxing from the tank's start-up charge. The run lasts 60 cycles and measures the last 10,
   and the drift reads 0.020 mV a cycle.

Edge model floor with the bleed
   With the bleed the edge model's in-band floor at ss_hot-like values is -134 to -135 dBc/Hz,
   not at most -140 dBc/Hz as the known answer of the design review asks. It does not move with
   mismatch, a ten times larger C2, a shorter reset or a straight oscillator. Without the bleed
   and with matched currents it reads the same -134.5 dBc/Hz, so the bleed is not its cause. The
   modulator's LSB dither alone gives -134.4 dBc/Hz at 25 kHz, falling 20 dB a decade, which is
   what its white frequency noise must give, and the known answer did not allow for it. Without
   the dither the loop still reads about 30 dB above ideal third-order shaping near 100 kHz, and
   that part is not traced. The test stays in as an expected failure.

Logic setup at the slow corner
   The routed logic misses setup at the slow Liberty corner by 10.09 ns (clean-clone CI run of
   c35acac). The flow flattens the design before ABC, and ABC maps the whole netlist for its one
   longest path, which lies in the ref_clk logic, so it recovers area on the modulator's 20-bit
   adders and leaves them as ripples of majority gates (15.5 ns against div_clk's 4.8 ns). The
   speed script does not read ABC's delay target, so targets of 2.4 and 4.8 ns gave the same
   netlist. A scratch synthesis that keeps the hierarchy through ABC reads the modulator at
   6.4 ns and the ref_clk paths at 12.4 ns at ss without wires, so the lock detector's and the
   calibrator's one-cycle chains and the modulator's output sum still need a register each.
   The slack row stays open.

Fault runs importing the bench
   The three planted faults first ended with an import error in the copy of the project that
   sign-off makes. There the benches' folder came ahead of the project's root on the module path,
   so ``benches/model.py`` was imported in place of the ``model`` package, and no faulty run gave
   a figure (local ``.ci/run``). The bench is ``benches/model_bench.py``.

Swapped pump stopping the settling bench
   With UP and DN swapped the ``settle`` bench stopped twice without a figure, so the fault was
   not caught. The co-simulation's Icarus shim reported a time reversal of 1 to 6 ps when ngspice
   rejected a step after the logic had run ahead, which the log check read as an error, and the
   settling time raised because the output never settled. A reversal up to 50 ps, 2 % of the
   modulator's own steps of the divider edge, is now counted and printed, and a loop that never
   settles reports the run's length, which fails its row (fault run at tt: -8,218 ppm).

Band at a near tie in the monitor bench
   At ss_hot for 3.28 GHz the logic chose band 1 and the model band 0, whose vmid frequencies lie
   20.4 and 20.5 MHz from the target, 0.05 counts apart, so the band row failed (local
   ``.ci/run``). Each count is quantised by its window's phase, so a band that lies as far from
   the target as the model's band within one count is now counted as right.

Simulator
---------

Newton stalling on near-zero currents
   With trap, ``xtrtol=7`` and a 12 ps step, the whole IP needed 8 to 30 Newton iterations a
   point from about 30 ns after the pump started, and stopped on "timestep too small" at a
   reference edge between 125 and 165 ns, in every corner and word (an integer word too). The
   nodes named were the currents of sources that drive only gates (a trim bit, the pump enable)
   or the internal source node of a grounded transistor. A run that saved every node showed
   internal body nodes on floating stack nodes alternating in sign from step to step at the
   microvolt level, against Newton's default floors of 1 µV for nodes and 1 pA for currents
   near zero. Damping trap (xmu of 0.49 to 0.45), Sparse in place of KLU and floors of 10 µV and
   1 nA each cured one deck and not the next. Gear or the default trtol ran through at about
   30 % more iterations. The whole-IP deck now ties the band and trim codes to the rails through
   1 Ω instead of driving them from sources, gives the bench supply and the reference and
   enable sources a standing current through resistors, and uses floors of 10 µV and 1 nA
   (``vntol=1e-5 abstol=1e-9``, far below reltol on every node and current that the rows read)
   with xmu = 0.49. The deck that had stopped ran through at 3.9 iterations a point. xmu = 0.49
   runs the tank about 0.2 % fast and 2 % smaller than pure trap at the 12 ps step, and the
   tuning runs use the same options. The ``vco`` bench keeps pure trap at 6 ps for the range
   rows.

Reference from the co-simulation
   A reference made by Verilog delays inside the d_cosim stimulus stopped a run on "timestep too
   small" at one of its own edges. The reference and the pump enable are PWL sources again,
   placed from the divider edges of the open-loop run, which the closed-loop run repeats within
   a few picoseconds.

Detector paired with the wrong edge
   Before the reference starts every divider edge leaves DN set. The first reference edge then
   only reset the detector, the next divider edge set DN again, and the detector paired each
   divider edge with the following reference edge, so the pump drove vctrl to its lower limit.
   The reference now starts with a 1 ns clearing pulse 1 ns after the aligning divider edge.

XSPICE delays below 1 ps
   XSPICE rejects delays below 1 ps. Every bridge and gate delay in the bring-up deck is 1 ps or
   more.

Parameters in a control block
   Braced parameters inside a ``.control`` ``tran`` line are not expanded. The transient is
   written as a ``.tran`` card and the control block only runs it.

Two co-simulated tops in one run
   Two ``ivlng`` d_cosim instances in one ngspice run fail with "This VVP simulation has already
   run and can not be reused". Any logic that is co-simulated in one run must share one Verilog
   top.

PWL tables with continuation lines
   A ``.func`` PWL table split over continuation lines ran its numbers together. Every continued
   row now ends with a comma.

Symmetric latches
   A perfectly symmetric CML divider in a symmetric bench never leaves its balanced state. The
   oscillator's start-up kick breaks the symmetry in the whole IP, and the block benches add a
   short current kick.

Several assignments on one alterparam line
   ngspice applied only the first of several assignments on one ``alterparam`` line, so band 8
   gave the band 0 result. Each bit now has its own line.

One transient for a co-simulated run
   After ``reset`` and a second ``tran`` in one process, d_cosim printed "This VVP simulation has
   already run and can not be reused" and ngspice hung. Every co-simulated run starts its own
   ngspice process.

Co-simulated outputs at the operating point
   d_cosim starts its outputs at 0, so the divider saw modulus 0 at the operating point. The
   wrapper inverts m3 on both sides of the bridge, so the divider sees 8.

Device currents in a raw file
   A device current saved with ``.save @m.xdut.xcp.xmsu.msky130_fd_pr__pfet_01v8[id]`` is
   written to the raw file as ``i(@m...[id])``, so the first in-lock run that read the pump's
   output current under the saved name stopped after its first measured run. The bench saves
   under one name and reads under the other. In the kit's models a PMOS reports [id] out of its
   drain and an NMOS into it, which the bench's DC check of the probes against the pump deck's
   sources confirms at each corner.

Mismatch seeds
   ``ngspice -D rndseed=N`` does not fix the mismatch draw. ``.options seed=N`` in the deck does.

Frequency of an AC raw file
   ngspice leaves the imaginary half of the frequency vector unset in an AC raw file. The reader
   takes its real part.

Breakpoints of a stop on time
   In a scratch RC deck, ``stop when time gt ...`` added a breakpoint when the transient started
   (3,017 points against 3,014), and a pause and ``resume`` changed every later step (3,020
   points). The settling run's watch for a runaway loop therefore stops only on the oscillator's
   frequency leaving a wide band, which a clean run never does, so a clean run keeps its steps
   exactly (278,347 points before and after at tt).

Resume after the last point
   The watch loop compared the last time point with the stop time, but the last point lies just
   below it, so ``resume`` started a second run. A pause is now recognised by its own stop
   condition, with a 1 ps guard before the stop time.
