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

Multi-modulus divider
---------------------

No swallow
   Every modulus came out as 4 or 8. In the swallow flip-flop the clocked PMOS sat at the rail,
   and charge left on the stack pulled the first stage up when modout fell during the high clock
   phase. The clocked PMOS now sits next to the output node in both flip-flops.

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

Dummy branch pulled up
   The buffer's output sink could not absorb the UP current steered into the dummy branch, and
   vdum rose to 1.09 V when fb led. The sink was doubled and the PMOS output stage widened.

Skew of up and upb
   One extra inverter on the odd path gave 75 ps of skew on the reset edge. That inverter and the
   cross-coupled latch are now inv_2, which leaves 26 to 45 ps.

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

Operating point at ff_cold
   At ff_cold the operating point of the whole IP fails both gmin and source stepping, and
   ngspice falls back to a transient operating point that takes longer than a 70 ns run at tt.
   The tuning deck (bias, oscillator and first divider) converges at the same corner. The same
   deck without the ``.ic`` that unbalances the tank by 0.2 V converged by source stepping, so
   that initial condition is the cause. A scratch run with a 200 µA, 0.3 ns current pulse into
   the tank in its place converged the same way, and the tank reached full swing within 2 ns.
   The benches will take that kick. Until then the in-lock rows stay open at ff_cold.

Output low after the pump starts
   A shortened copy of the ``loop`` bench (0.5 µs at tt, run outside the project) started within
   5 ppm of 3.21 GHz with the pump off. Once the pump was enabled the output ran about 2,000 ppm
   low, while the mean of vtune rose by only 5 to 35 mV and the loop pulled in slowly. The
   frequency fell although vtune rose, so something other than vtune moves the oscillator when the
   pump runs. Coupling of the pump's activity into the shared bias, and from the tail current into
   frequency, is the first suspect. The cause is not found yet.

Correction ratio below one
   The ``incycle`` bench reads a correction ratio of 0.64 at tt and 0.80 at ss_hot, where a
   correct loop should give 0.9 to 1.1. The predicted response uses the loop filter alone, but
   vtune also carries about 1 pF of varactor and vctrl the junctions of the pump and the forcing
   switches. The ratio is inside the row. The network should be fitted on the loaded node.

Simulator
---------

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

Mismatch seeds
   ``ngspice -D rndseed=N`` does not fix the mismatch draw. ``.options seed=N`` in the deck does.

Frequency of an AC raw file
   ngspice leaves the imaginary half of the frequency vector unset in an AC raw file. The reader
   takes its real part.
