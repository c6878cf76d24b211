Design review
=============

The plan was reviewed before any circuit was designed, by reading and calculating only.
Each finding below is kept with its failing case, its severity, the fix taken into the
design and the test or run that covers it. A run that is not built yet is named as such,
with the part of the project that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Varactor gates on the tank and channel on vctrl need 1.3 to 1.8 V of gate drive, so Kvco
       is near zero above vmid and every band fails calibration.
     - high
     - Varactor gates are AC-coupled through cap_mim_m3_1 and biased from vvar through
       res_high_po. Source, drain and well sit on vtune, and vvar puts the C-V step at vmid.
       Kvco is positive, so UP raises the frequency.
     - ``vco`` bench at tt, ss_hot and ff_cold: local Kvco at vmid and vmid ± 0.25 V beside
       the secant, and the Kvco count difference, in every band.
   * - DR2
     - With 5 % UP/DN mismatch and no bleed the modulator's phase error crosses the pump's
       zero every cycle and folds 2 to 3 ps of noise into the band.
     - high
     - A bleed of 0.3·Ip from the trimmed unit current sinks from vctrl, so the detector stays
       on the UP side. UP and DN match within 1 % over vmid ± 0.25 V.
     - Pump block bench (match and bleed). The edge-model test and the jitter sweep come with
       the model, not built yet.
   * - DR3
     - The modulator alone moves the 100 ns average of vctrl by 4 to 5 mV, so millivolt hold
       and settle bands fail on the seed and the word.
     - high
     - Hold and settle are judged on the time-interval error of clk_i (50 ps peak to peak,
       25 ps settling band). An R3-C3 pole at 12 MHz sits before the varactors.
     - ``loop`` bench at tt (freq_error_ppm, tie_pp_ps, settle_us). The ``settle`` bench at
       each corner is not built yet.
   * - DR4
     - At the cap-high corner the bank step grows and the varactor swing shrinks, so the band
       overlap falls to about 19 %.
     - high
     - Kvco near 85 MHz/V and a bank step of at most half a band width at tt.
     - ``vco`` bench, overlap of all 15 pairs at every corner.
   * - DR5
     - At 3 ps of buffer mismatch the 80 spacings of 20 samples all pass with a probability
       of only 0.36.
     - high
     - Spacing error budget of 1.8 ps per phase (1.4 ps buffer, 1.1 ps dividers), sized from
       the kit's mismatch parameters.
     - ``quadrature`` bench with 20 samples, not built yet (comes with the drawn dividers).
   * - DR6
     - The whole transistor loop for 3.5 µs takes 47 to 58 minutes and misses the 30-minute
       cap.
     - high
     - The transistor run lasts 2.2 µs after the step. The plan gave the ``loop`` bench
       minutes = 60; the review of the first landing (R2) asked for the cap to be set from the
       measured run. The bench's passes (tuning, open loop, two timing runs, enable run and
       the measured run) took 75 to 80 minutes on the machine of the previous landing and
       about 30 minutes in a local ``.ci/run`` of this one, where the measured run took
       1,483 s of CPU, so it has minutes = 100 until CI's own figure is known. ``incycle`` prints its CPU time per time point.
     - ``loop`` bench in CI, with its CPU time recorded in the README.
   * - DR7
     - With Kvco in Hz/V an extra 2π in G(s) puts crossover at 120 kHz with 38° of margin.
     - medium
     - Kvco is in Hz/V everywhere and G(s) = Ip·Kvco·Z(s)/(N·s).
     - Unit test of the model's G(s), not built yet (comes with the model). The bring-up
       deck uses the same G(s).
   * - DR8
     - At N = 32.1 the count of 100 ns is never a multiple of 4, and the early/late difference
       is dominated by the R1 drop through C2, so the first definitions fail a correct loop.
     - medium
     - Count oscillator cycles between the div_clk edges that bound ten divider cycles, less
       four times the loaded moduli. Predict the vctrl difference from the filter network's
       response to the measured pump charge difference at the same instant.
     - ``incycle`` bench at every corner, with the measurement's unit tests. At N = 32.1 the
       local runs of this landing (schematic) count 0 in all three runs at tt, ss_hot and
       ff_cold, with ratios of 0.92, 0.89 and 0.97. The earlier 0.64 and 0.80 came from the
       drifting oscillator of R1. The planted UP/DN swap is not planted yet; it comes with the
       ``settle`` bench.

Second reading of the plan
--------------------------

A second reading of the plan and the specification, again without simulation, found three
more cases. Each was taken into the design or the plan as below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR9
     - Over a 1,024-cycle window one monitor count is 3.1 MHz at the oscillator, and loss of lock
       needs more than 8 counts. A loop that has run out of its band by 10 MHz and slips cycles at
       about 300 kHz stays reported as locked.
     - high
     - The lock detector must also compare div_clk edges with reference cycles, which are equal
       in lock. It clears locked when their running difference moves by more than two, and sets
       it only after the difference has stayed still.
     - Not built yet: comes with the logic and its bench, which must hold a 10 MHz error case.
   * - DR10
     - A band chosen at one temperature extreme must hold lock at the other without a new
       calibration, but each bench selects its band at its own corner.
     - high
     - None yet, so the case stays open in the pending list. The case holds and is worse than
       read: in a scratch run of the oscillator, bias and first divider (schematic, tt, 1.71 V)
       the band chosen for 3.21 GHz at -40 °C spans only 3.081 to 3.134 GHz over the pump's
       window at 125 °C, and the band chosen at 125 °C spans 3.287 to 3.356 GHz at -40 °C. The
       tank drifts by about -190 ppm/K, while one band covers about 55 MHz. The tank's drift
       must be compensated (for example vvar with a temperature slope) or the band tracked.
     - Scratch oscillator run at -40 °C and 125 °C. A bench that selects the band at one
       extreme and checks it at the other is not built yet.
   * - DR11
     - Near-integer words with F of about 2^-20 put their fractional spur near 100 Hz, below the
       10 kHz integration band. The harmful words have F or 1 - F from 0.0001 to 0.005, with spurs
       at 10 to 500 kHz inside the loop band.
     - medium
     - The jitter sweep must take words on each side of 3.2 GHz with spur offsets spaced from
       10 kHz to 1 MHz, each run for enough beat periods to resolve its spur.
     - Not built yet: comes with the model and its jitter sweep.

Findings made while designing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR12
     - With C1 of 82 pF the 200 ps reference step overshoots by about 18 % and its tail decays
       through the 116 kHz zero. Over the last microsecond of the 2.2 µs run the frequency error
       is 19 ppm in the linear model and 21 to 23 ppm in the behavioural loop, against 20 ppm.
     - high
     - C1 is 123 pF. Crossover stays at 503 kHz, margin rises to 65° and the error over the
       same window falls to 9.8 ppm in the linear model. MIM area grows by about 20,000 µm².
     - Behavioural bring-up deck and its linear model. The ``loop`` bench on transistors, see
       DR13.
   * - DR13
     - The whole transistor IP had about 900 transistor instances, not 450, and ngspice needed
       3.7 to 3.9 Newton iterations a time point at a 6 ps step held by trtol = 1. The 2.6 µs
       ``loop`` run had about 450,000 points and needed 3.5 to 5 hours of CPU, past its cap and
       CI's 120 minutes.
     - high
     - The review of the first landing (R2) took this up. The IP has 671 instances, the
       runs use ``xtrtol=7`` at a 12 ps step, and the open-loop runs before the measured run
       are one run of 100 ns.
     - ``loop`` bench in CI with its cpu_s, and ``incycle`` cpu_ms_per_point at every corner.

Review of the first landing
---------------------------

A review of the first landing read every block, bench and document and reran decks from a CI
run. Its findings and their state are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The tank's start-up pulled vvar 0.17 V low, and it recovered through the ladder tap with
       a time constant of about 100 ns, so every frequency, band choice and lock voltage was
       taken on an oscillator that fell by about 3,000 ppm over 0.5 µs.
     - high
     - vvar comes from a flipped voltage follower (about 50 Ω) trimmed to the ladder tap by a
       slow amplifier, the gate resistors are 0.8 kΩ, the pbias decoupling is gone and the
       bank's off-node resistors are 19 kΩ. The gates settle within 2 mV 9 to 16 ns after the
       tank starts, and the oscillator is within 100 ppm of its final frequency after about
       30 ns (scratch runs of bias, oscillator, coil and first divider at all three corners).
     - ``vco`` bench prints vvar_settle_ns for every band and fails a band whose vvar is not
       settled before its first window. The tuning runs fail when vvar or a varactor gate moves
       by more than 2 mV inside a measurement window, and the whole-IP runs when vvar, nbias,
       pbias or a gate moves by more than 2 mV over the open-loop window or the ``loop``
       bench's last microsecond.
   * - R2
     - The whole-IP run cost four to eight times its budget, because trtol fell to 1 with the
       co-simulation in the deck and the benches repeated open-loop runs.
     - high
     - ``xtrtol=7`` with one fixed maximum step of 12 ps, band, lock voltage and Kvco taken with
       the same settings, one open-loop run that corrects the lock voltage, short timing runs
       of the divider from each measured run's own presets, and fewer instances (monitor divider without register, detector drivers and MMD
       register of own devices): 671 instead of 881 transistor instances in the IP and 4,190
       instead of 5,323 equations. Newton floors of 10 µV and 1 nA keep the run from stalling
       (see the design failures, Simulator).
     - ``loop`` bench's cpu_s and cpu_ms_per_point, and CI's wall time in the README.
   * - R3
     - The in-lock bench reported a count and a ratio whatever the oscillator did.
     - medium
     - Each of its three runs fails when the oscillator is more than 300 ppm off the target over
       its ten cycles, or when the divider's lag behind the reference, less the modulator's own
       deviation, drifts by more than 100 ps. Both figures are printed. The ten cycles start
       four reference cycles after the pump is enabled, inside the dip that the pump's enable
       leaves on vctrl, so the presets are raised by the frequency error of one closed-loop
       run over the same ten cycles. In the local ``signoff sim`` runs of this landing (schematic) the on-time runs were
       −14, +7 and −3 ppm off target at tt, ss_hot and ff_cold, and the early and late runs
       −196 to +182 ppm.
     - ``incycle`` at every corner.
   * - R4
     - The tank's differential ``.ic`` stopped the whole IP's operating point at ff_cold.
     - medium
     - Every bench starts the tank with a 200 µA, 0.3 ns current kick. With the new vvar
       follower the whole IP failed again at ff_cold; the whole-IP deck now puts a 10 GΩ shunt
       from every node to ground (``rshunt``), and its open-loop operating point converged at
       all three corners in scratch runs (see the design failures, Whole IP).
     - ``incycle`` at ff_cold.
   * - R5
     - A hand run without the kit's settings put the oscillator 1.8 % low.
     - low
     - Scratch runs use signoff's start-up file.
     - None needed.
   * - R6
     - Benches wrote their decks as Python strings.
     - low
     - The whole-IP runs use one plain deck, ``benches/ip.cir``, with a generated
       ``setting.inc`` for the codes, presets, reference and enable waveforms and saved
       vectors. The oscillator tuning, ``vco``, filter and pump decks are still written by
       Python.
     - Not a test. The rest comes with the model and corner benches.
   * - R7
     - The trim reads the secant Kvco while the loop runs on the local Kvco at its lock point,
       which can put the bandwidth near its lower limit.
     - medium
     - Not taken up yet. It needs the model's bandwidth at every lock point the search can
       choose.
     - ``model`` bench, not built yet.
   * - R8
     - On a settled oscillator band 7's lock point at tt lay above the pump's window, so the
       band choice taken on the drifting oscillator was wrong.
     - medium
     - With R1 fixed the band is chosen on a settled oscillator with the whole-IP run's own
       integration settings. At tt the search picks band 6, whose vmid frequency is within
       12 MHz of 3.21 GHz, and the lock point lies near 0.77 V.
     - ``loop`` and ``incycle`` print the band, trim and lock voltage.
