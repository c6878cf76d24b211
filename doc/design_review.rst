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
     - Pump fit in every model run (UP/DN mismatch 0.13 to 0.25 % over vmid ± 0.25 V). The
       edge model's known answer without bleed gives -101 to -102 dBc/Hz (met); with bleed it
       gives -134 dBc/Hz against at most -140, an expected failure that stays listed.
       ``model.jitter_ps`` at ss_hot takes the modulator's share from the edge model at each
       swept word.
   * - DR3
     - The modulator alone moves the 100 ns average of vctrl by 4 to 5 mV, so millivolt hold
       and settle bands fail on the seed and the word.
     - high
     - Hold and settle are judged on the time-interval error of clk_i (50 ps peak to peak,
       25 ps settling band). An R3-C3 pole at 12 MHz sits before the varactors.
     - ``loop`` bench at tt (freq_error_ppm, tie_pp_ps, settle_us), and the ``settle`` bench
       at every corner with one word and seed (N = 32.1) in ngspice. The sweep of words and
       seeds in the edge model is not run.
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
     - ``quadrature`` bench on the extracted dividers with 20 samples at tt and once at every
       corner, and the σ rows of DR17.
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
     - ``tests/test_model_loop.py``: 500.2 kHz and 61.39° with the planned values (C1 82 pF
       and the factored Z(s) in which R3-C3 does not load vctrl). The ``loop`` bench's
       agreement row compares the fitted G(s) with the transistors.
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
     - ``lock_detect`` declares lock after two 1,024-cycle windows whose divider-less-reference
       counts span at most one and hold the same values, and drops it when a running distance
       of 2 from them is reached. ``tests/test_rtl_lock.py`` and the ``logic`` cases with
       errors of 10 MHz and 3 MHz at the oscillator, which lose lock at 1.5 slip periods.
   * - DR10
     - A band chosen at one temperature extreme must hold lock at the other without a new
       calibration, but each bench selects its band at its own corner.
     - high
     - Open, and listed. About -125 of the -171 ppm/K comes from the bias core's current,
       which rises 52 % over the range, because the oscillator runs about 0.4 % slower for each
       10 % more tail current. The varactor's threshold gives only -31 ppm/K, so a slope on vvar
       cannot hold the band. A tail share of Vsg/R from a low-threshold pfet holds every case at
       tt in a scratch copy and overcorrects at ff, so it is not in the product yet.
     - ``make temperature`` calibrates at -40, 27 or 125 °C and checks the lock voltage at the
       others for 3.12, 3.21 and 3.28 GHz. At tt all cases fall outside the window with the
       present bias. At ss_hot and ff_cold the run stops on its own 2 mV settling check at one
       end of the range.
   * - DR11
     - Near-integer words with F of about 2^-20 put their fractional spur near 100 Hz, below the
       10 kHz integration band. The harmful words have F or 1 - F from 0.0001 to 0.005, with spurs
       at 10 to 500 kHz inside the loop band.
     - medium
     - The jitter sweep must take words on each side of 3.2 GHz with spur offsets spaced from
       10 kHz to 1 MHz, each run for enough beat periods to resolve its spur.
     - ``model`` bench: the sweep takes Nint 8 with F of 0.0001, 0.001 and 0.01 and Nint 7 with
       F of 0.9999 and 0.999, and both ends of the range. No tone stood above the noise at any
       word, so ``frac_spur_dbc`` is the largest tone that could hide under it.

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
   * - DR18
     - At ss, 1.71 V and -40 °C the two pairs in series left the oscillator's tail 30 mV, so
       bands 8 to 15 did not start and every bench that scans the bands stopped there.
     - high
     - The NMOS pair is nfet_01v8_lvt at the same size, which gives the tail 54 mV and 65 % more
       gm there. The oscillator is 0.1 to 0.4 % slower at the sign-off corners.
     - ``make crossings`` (``vco`` at four crossings, ``spur`` at ss_cold), recorded in
       ``doc/crossings.rst``.
   * - DR19
     - The oscillator's phase noise estimate was -86 dBc/Hz at 1 MHz at ss_hot against the
       budget of -108 dBc/Hz, because the bias core's noise reaches the tail through pbias,
       and the jitter estimate was 9.3 to 9.6 ps against 2 ps.
     - high
     - The core reaches the pbias mirror through a 16 kHz low-pass that a ramp bypasses for the
       first 10 to 15 µs after enable, and the pbias branch is four times wider. The estimate is
       -108.7 dBc/Hz at 1 MHz and the oscillator's share 1.3 ps.
     - ``model`` bench at ss_hot (jitter_ps with each source's share).
   * - DR20
     - The pump's output noise in lock, with the always-on bleed, adds 2.0 to 2.3 ps at ss_hot
       against the 0.7 ps budget.
     - high
     - Open, and listed with the jitter row.
     - ``model`` bench at ss_hot.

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
       settled before its first window. The model's fit takes the tuning step response (fast
       and slow parts) at each corner, and fails a hold whose vvar, nbias, pbias or gates move by
       more than 2 mV. The ``spur`` and ``settle`` benches check nbias, pbias and iref_cp. The tuning runs fail when vvar or a varactor gate moves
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
     - Every bench runs plain decks with a generated include: ``benches/ip.cir`` for the whole
       IP, ``benches/oscillator.cir`` for the tuning runs and the ``vco`` bench,
       ``benches/settle.cir``, ``benches/spur.cir`` and the fit and noise decks under
       ``benches/fit/`` and ``benches/noise/``.
     - The ``vco`` bench printed the same 209 figures at tt before and after the change.
   * - R7
     - The trim reads the secant Kvco while the loop runs on the local Kvco at its lock point,
       which can put the bandwidth near its lower limit.
     - medium
     - Measured rather than changed. Over every lock point that the search can choose, the
       local Kvco differs from the secant by at most 1.5 % at tt and ss_hot and about 3 % at
       ff_cold, and the bandwidth stays within 455 to 523 kHz. The fit has five tuning levels,
       so curvature between them is not seen.
     - ``model`` bench at every corner prints the worst band and lock point.
   * - R8
     - On a settled oscillator band 7's lock point at tt lay above the pump's window, so the
       band choice taken on the drifting oscillator was wrong.
     - medium
     - With R1 fixed the band is chosen on a settled oscillator with the whole-IP run's own
       integration settings. At tt the search picks band 6, whose vmid frequency is within
       12 MHz of 3.21 GHz, and the lock point lies near 0.77 V.
     - ``loop`` and ``incycle`` print the band, trim and lock voltage.

Review of the work orders after the first landing
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR14
     - At the planned step the whole transistor loop needs 2.3 to 3.7 hours under CI's load.
     - high
     - Settled start, ``xtrtol=7`` at a fixed 12 ps step with band, lock voltage and Kvco taken
       at the same step, 671 transistor instances, ``loop`` started first with minutes set
       from the measured run.
     - ``loop`` bench in CI: about 1,400 to 1,500 s of CPU for the measured run.
   * - DR15
     - Lock detection by ppm windows misses a loop that slips, and a monitor self-test would
       then blame the monitor.
     - high
     - ``lock_detect`` compares divider and reference edges (see DR9). The monitor counts band 8
       at vmid before the band search and sets mon_fail outside the span of every band at every
       corner (3,523 to 4,690 counts), and judges a 16,384-cycle reading in lock against the word
       only when no cycle slipped, lock held, and the word did not change over its window.
     - ``logic`` cases with 10 MHz and 3 MHz errors, a stopped and an edge-dropping monitor
       (mon_fail, not cal_fail), a slipping loop's reading (loss of lock, not mon_fail), and
       readings 150 and 300 ppm off either way (25 cases, 0 failures, ``signoff sim``).
       ``monitor`` at tt reads mon_fail 0 at its three words.
   * - DR16
     - The calibration logic never meets a model fitted at ss_hot or ff_cold.
     - medium
     - The ``monitor`` bench fits the model at its corner and runs the whole ``abalun_ctrl``
       against it for three words. The ``logic`` bench compares the trim with the model's in
       every band for the nominal table and the three corner tables.
     - ``monitor`` at every corner, with project rows on the band (a band as far from the
       target as the model's within one count counts as right), the trim (within one code)
       and cal_fail.
   * - DR17
     - No run sees the 20 mismatch samples together, so the spacing σ cannot be judged.
     - medium
     - Sign-off's σ statistic takes one value a sample, and the bench prints four spacings a
       run, so the ``quadrature`` bench also prints each spacing under its own name
       (spacing_iq_deg, spacing_qib_deg, spacing_ibqb_deg, spacing_qbi_deg) and a project row
       holds the σ of each over the 20 samples to 0.73°. The budget of DR5 is a spacing's own,
       so this is the row's intended reading. ``make quadrature-mc`` runs 200 samples.
     - Rows quadrature_sigma_iq, _qib, _ibqb and _qbi in CI. ``make quadrature-mc`` records
       each spacing's σ in ``doc/quadrature_mc.rst``.


Review of the second landing
----------------------------

A review of the second landing read the blocks, benches, model and documents, and ran CI on a
clean clone and a few scratch decks. The findings taken up so far are below. The others belong
to the oscillator's tracker, the pump's noise and the logic's tracking control, which come
later.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - CI took 76 minutes, 39.5 of them in the faults group, set by the UP/DN swap rerunning
       the 15-minute settling run at every corner although the swapped loop is thousands of
       ppm off within a microsecond or two.
     - medium
     - The settling deck watches the behavioural oscillator's frequency and ends the run when,
       from 2 µs after the first reference edge, it has stayed more than 5,000 ppm (250 times
       the row) off on one side for a whole microsecond without pulling back. The bench then
       prints the last simulated microsecond's error and the run's full length as its settling
       time. A clean run never leaves that band (worst -262 ppm after 2 µs at tt), so it keeps
       every step and figure.
     - ``settle`` at tt gave the same figures and 278,347 time points before and after. The
       swapped loop at tt ended at 3 µs, -10,344 ppm, in 317 s of ngspice instead of 1,238 s.
   * - R18
     - Without mismatch the four outputs ran 0.6 to 1.0 % above 50 % duty before any layout.
     - medium
     - Open. The offset comes from the buffers' self-biased input inverters, not from the
       dividers (see Design failures, Buffer duty 0.25 to 0.77 % high). Centring it there cost
       jitter and the ff_cold operating point, so the buffers kept their sizes. The latches are
       drawn symmetrically and the output lines of each latch are of equal length.
     - ``quadrature`` on the extracted dividers at every corner and with 20 mismatch samples at
       tt.


Review of the third landing and of the plan after it
----------------------------------------------------

A review of the third landing read the drawn dividers, their benches and sign-off files, ran CI
on a clean clone, and drove the divider chain from an ideal tank swing with the schematic, the
finger-by-finger and two merged forms of the extracted dividers. A review of the changed plan
then worked its cases by calculation. R13 and R14 come from the review of the second landing.
The rows below give the state of each finding in this landing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - The oscillator's benches (``oscillator.cir``, ``noise/isf.cir``, ``noise/tank.cir``)
       leave out the tank's wire loads and the quadrature divider on the first divider's
       outputs, and ``spur.cir`` leaves out the quadrature divider.
     - medium
     - Open (``case_oscillator_loads``). Traced: the loaded deck ran 0.1 % below the IP
       because its ideal source on vtune shorts the varactors' second-harmonic current; given
       vtune through the IP's own loop filter (its vctrl end held, 1 kΩ beside it so that each
       level settles) it reads within 126 ppm of the IP, where it read 1,054 ppm below. Loaded
       so, the rows held in the runs made (``vco``, ``spur``, ``incycle`` and ``settle`` at every
       corner, ``model`` at tt and ss_hot, ``monitor`` at tt) but ``loop``'s frequency error over the last
       microsecond at tt, 20.8 ppm against ±20, whose run differs only in presets 0.51 mV
       lower: that row rests on the start transient of the pump's enable dip and on the
       preset (R10, R15), so the loaded decks wait on branch ``t24-vtune`` (Design failures,
       Oscillator benches with the IP's tank load).
     - Scratch runs of band 6 at tt against the whole IP's open-loop run; the benches above
       and ``loop`` at tt through ``signoff sim`` on the branch, one bench a corner.
   * - R14
     - Figures and runs: the model bench's noise temperature came from a table of corner
       names, two tests compared a figure with itself, the monitor's band rule changed after
       it failed, ``benches/bringup/`` had drifted, ``.ci/run`` stopped before printing the
       open items when ``make`` failed, the correction ratio's charge is the detector's time
       times one current, and the jitter figures named no run.
     - medium
     - The model bench takes its noise temperature from ``SIGNOFF_TEMP``. ``.ci/run`` prints
       ``signoff/pending`` after a failed build. ``benches/bringup/`` is removed, because
       the whole-IP benches replace it. The monitor's band rule is in the next row. The
       resistors' noise transfers are held to their low-frequency values (2π·N·ω·C1/Ip for
       R1, 2π·N·ω·(C1+C2)/Ip for R3, opposite signs), and one lock point's bandwidth (3.2 GHz,
       band 8, trim 12) to a hand crossover of the R1-C1 loop (496.7 kHz, the full network
       0.93 to 0.98 of it). The correction ratio now takes the pump's charge from the drain
       currents of its output devices on vctrl (both steering switches and the five bleed
       cascodes), saved in each in-lock run; the bench first checks those probes against the
       sources of a DC pump deck within 1 %. At tt the measured charge gives 0.942 and the
       detector's time times one DC current 0.945 (``signoff sim`` of ``incycle`` at tt on the
       finger-by-finger dividers). The README's jitter figures name their run.
     - ``model`` at every corner (same temperatures as the table it replaces), the unit tests
       of the model's loop and bench, ``incycle`` at every corner.
   * - R14, monitor
     - ``monitor.band_error`` counted a band as wrong when its vmid count lay as far from the
       target as the model's band, within one count.
     - low
     - Change of the row's definition: a band whose vmid count ties with the model's within
       one count is no error. Each count is quantised by the phase of its 4,096-cycle window,
       so two bands within one count of each other are equally near the target as far as
       the logic can tell, and either choice locks inside the bandwidth row.
     - ``monitor`` at every corner (band error 0).
   * - R19
     - The drawn dividers are simulated finger by finger (82 devices against 14), which
       doubles the cost of every bench that holds them, and their spacing σ reads about 30 %
       above the merged netlist's.
     - high
     - ``make layout`` extracts each divider finger by finger with Magic and merges the
       parallel fingers of that netlist into 14 devices with ``M=k mult=k``
       (``layout/merge_fingers.py``), and sign-off simulates the merged netlist as each
       divider's ``extracted`` netlist. Without mismatch the two netlists give the same four
       spacings within 0.0003° at tt and the same divider edges in the ``quad`` bench within
       0.0003 ps. Over 20 samples the merged netlist reads σ 0.505, 0.541, 0.587 and 0.543°
       and the finger-by-finger one 0.449, 0.431, 0.492 and 0.528° (different draws of one
       seed, so unpaired; pooled ratio 1.14, within sampling as R23 found at 80 seeds). The σ
       rows are judged on the merged netlist, which reads higher here.
     - ``quadrature`` σ rows on both netlists at tt (``signoff sim``, seeds 1 to 20), the
       unit tests of the merge, CI's wall time. In the clean-clone CI run of 2c50669 the σ
       rows on the merged netlist read 0.511, 0.549, 0.595 and 0.547° (row 0.73).
   * - R20
     - The output chain is written three times (``abalun.sp``, ``quadrature.cir``,
       ``divider_range.cir``), and ``quadrature.py`` takes its band from a fixed table.
     - medium
     - ``analog/output_chain.sp`` holds ``tank_load``, ``phase_buffers`` and
       ``monitor_divider``; ``abalun.sp`` includes it (the same 43 devices and wire capacitors
       on the same nets, compared flattened), ``quadrature.cir`` and ``divider_range.cir`` use
       it (the divider deck's tank admittance within 1e-14 of the old deck's). A bench that
       needs one band finds it by bisection over the band code at vmid
       (``tuning.nearest_band``, the scan's choice in 4 runs, or 5 when band 0 is a
       candidate), ``quadrature.py`` too: band 6 at tt, where its table said 7.
     - ``quadrature`` in the clean-clone CI run of 2c50669: 89.49 to 90.59° at tt, duty 50.71
       to 50.76 %; ``vco`` in the same run, its rows as before;
       ``tests/test_tuning_search.py`` and ``tests/test_output_chain.py``.
   * - DR26
     - A device merged as ``M=n`` carries one finger's mismatch.
     - high
     - Every merged device carries ``mult=n`` beside ``M=n`` (with R19).
     - ``quadrature`` σ rows on the merged and finger-by-finger netlists at tt.
   * - DR29
     - Merging alone may not bring the whole loop under its budget, and the ``loop`` bench
       runs its block benches and fit before its transistor run.
     - high
     - The ``loop`` bench runs its block benches and fit in a second thread beside its
       whole-IP runs; only the comparison waits for them. At tt its figures came out equal to
       the landing's (16.2 ppm, 15.4 ps, 0.45 µs, 13.6 %), and the fit ended before the first
       open-loop run did. Every bench prints its CPU time as it ends.
     - ``loop`` in the clean-clone CI run of 2c50669, merged dividers: 1,975 s of CPU in 32.8
       minutes of wall time (was 2,258 s in 42.5 minutes), its transistor run 7.8 ms a time
       point; 16.0 ppm, 15.2 ps, 0.44 µs and 14.1 %.

Review of the fourth landing
----------------------------

A review of the fourth landing ran CI on a clean clone twice, timed every bench, and checked
the merged extraction against the finger-by-finger one with 80 seeds on four forms of the
dividers. Its findings and their state in this landing are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R22
     - The three configurations ran side by side with every core each, so up to 14 benches
       shared 8 cores and the divider benches passed their time-outs on a loaded machine.
     - high
     - ``make test`` runs the whole IP's configuration on every core but one and the two
       divider configurations one after the other on the last core, whose benches run one
       point at a time. Each divider bench finds its range by bisection (4 runs where it ran
       36 points) and has a time-out of 5 or 6 minutes against 22 to 33 s of wall time.
     - The clean-clone ``.ci/run`` of 2c50669 on 8 cores: the two divider configurations
       SIGNOFF PASS, their benches 20 to 29 s of wall time a corner against limits of 5 and
       6 minutes; no more than eight benches at once. Each bench's wall time against its
       limit: ``loop`` 32.8 of 100 minutes, ``settle`` 20.7 of 70, ``incycle`` 17.5 of 60,
       ``model`` 7.5 of 45, ``monitor`` 6.0 of 30, ``spur`` 4.3 of 30, ``vco`` 3.7 of 30,
       ``logic`` 2.6 of 20, each ``quadrature`` run at most 1.0 of 10.
   * - R23
     - Magic's merged extraction carries each node's whole junction area on one device, which
       ngspice counts M times.
     - high
     - ``make layout`` merges the parallel fingers of Magic's finger-by-finger netlist itself
       (see R19 and Design failures, Junction area counted M times by Magic's merge). The σ
       rows are judged on the merged netlist, which read higher than the finger-by-finger one
       at 20 samples. Margin by design and ``make quadrature-mc`` with at least 80 samples on
       the merged netlist are open (``case_quadrature_sigma_margin``,
       ``case_quadrature_mc_200``).
     - Unit tests of the merge (two fingers of known areas either way round, nine tail fingers,
       fingers that must stay apart, garbled inputs), the spacings and σ rows on both
       netlists at tt (R19), both divider configurations SIGNOFF PASS with LVS of the merged
       netlist.
   * - R24
     - CI took 493 CPU-minutes, which a machine with 2 cores cannot finish in CI's 120 minutes.
     - high
     - In part: merged dividers in every bench, the divider ranges by bisection, one band by
       bisection over the band code (4 or 5 short runs where 16 ran), the loop's fit beside
       its transistor run, and a runaway watch that ends the swapped pump's settling run at
       1 µs. Three tries are recorded (Design failures, Shorter oscillator characterisations,
       Settling run without clk_i's analog path, Runaway watch ending at 3 µs): a hard kick
       with shorter holds moved the bands by 50 to 150 ppm, the settling run without clk_i's
       path saved 29 % of its CPU but let the divider's edges lag by up to 5 ps and moved the
       settling time at tt by 0.7 µs, and the earlier watch saved 4.7 CPU-minutes, less than
       the 1 to 8 % that the same benches' CPU moves between two runs. No row moves a fault to
       a shorter bench: the trim fault moves only rows of ``model`` (the jitter row at ss_hot
       alone already fails), and the swap's next rows are in ``incycle`` and ``loop``, which
       cost more than ``settle``. The in-lock and loop benches' enable runs and second timing
       runs exist for the pump's enable dip, which the pump's repair removes at its cause (R10);
       the 180 CPU-minutes wait for it (``case_ci_time``).
     - The clean-clone ``.ci/run`` of 2c50669 on 8 cores: 46.6 minutes of wall time against
       84.7, and 253 CPU-minutes of printed bench CPU and tests against 493 (settle 52.5 against
       82.5, incycle 49.1 against 71.8, loop 32.9 against 52.4, model 18.4 against 40.1,
       monitor 17.2 against 34.1, quadrature 18.6 against 29.9, vco 10.5 against 27.8, spur 8.9
       against 23.6, the divider configurations 2.5 against 42.5, the three faults 38.6 against
       79.3). That of 1e0b0c4: 47.4 minutes and 257.5 CPU-minutes (settle 53.8, incycle 49.6,
       loop 35.4, quadrature 19.8, model 19.1, monitor 18.0, vco 10.9, spur 9.6, logic, reset and
       track 3.1, the divider configurations 2.5, the faults 34.9 with the swap at 14.0 against
       18.7, tests 0.8).

Pump noise and the loop's margins
---------------------------------

The findings of the third review on the pump and the loop's margins, and the plan's DR22 and
DR27 behind them, stand as follows in this landing. The figures come from ``signoff sim`` runs
of one bench at one corner on this landing's code, unless a row names the clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - The always-on bleed in weak inversion made most of the pump's 2.0 to 2.3 ps, and the
       model added the switch states' noise powers by duty, counting the iref line's noise
       that cancels in lock and weighting slow noise by duty instead of duty squared.
     - high
     - Every mirror gate line of the pump (iref, nbias, nbleed, pcas, ncas) is low-passed by
       2 MΩ of res_high_po and 50 pF of cap_mim_m3_1 (100 kΩ and 10 pF on the cascode lines,
       see R25), with a transmission-gate bypass that ``fast`` closes, and the bleed's fingers and reference are
       long and narrow (1 by 4 µm a finger) for strong inversion. The model sums each shared
       line's noise through every switch state's signed transfer before squaring, folds the
       reference harmonics, and weights a cell's own flicker by duty squared and its white
       noise by duty.
     - ``model`` at ss_hot (clean-clone CI run of 440e1f6): the pump 0.70 to 0.77 ps and the
       jitter 1.66 to 1.74 ps over the eight swept words (1.46 to 1.63 and 2.10 to 2.25 ps with the corrected sums on the old
       pump, 2.02 to 2.26 and 2.52 to 2.74 before). Known-answer tests of the sums; the bleed's
       ratio 0.2981 to 0.3024 from vctrl 0.50 to 1.20 V at ss_hot, tt and ff_cold (scratch DC
       sweep at trim 11).
   * - R10
     - Enabling the pump switched the cascodes of every trimmed cell, kicked the reference line
       and dipped vctrl, and the benches absorbed the dip with an enable run and preset
       corrections.
     - high
     - The cascodes follow the trim alone. ``en`` steers UP, DN and the bleed between vctrl and
       the dummy branch, through a series switch before each steering pair and a path into the
       dummy while disabled, so the cells never stop. The enable runs, the second timing runs and both corrections are gone.
       The logic drives ``cp_fast`` from reset until the trim is loaded and for 1,024
       reference cycles after the trim last changed.
     - ``incycle`` prints iref_cp's move at the enable (0.05 to 0.11 mV in its cycle means), what
       the enable adds to vctrl against the lock's own cycles (0.27 mV at tt and ss_hot), and the
       filtered lines' moves when the bypass opens in lock (0.010 mV at most), clean-clone CI run
       of 440e1f6. The ``logic``
       cases ``bypass_calibration`` and ``bypass_manual_trim``.
   * - R15
     - lock_typical, agreement and settle_time had thin margins.
     - medium
     - Traced (Design failures, Loop's last microsecond without the enable dip): the window
       reads the step's own tail through the 77 kHz zero, +11.9 ppm in the model, plus any C1
       preset error at about 4 ppm a millivolt in the model and about twice that on
       transistors. The presets had missed the varactors' DC current, which holds C1 2 to 3 mV
       above vtune in lock, and had moved the lock voltage by the tuning run's Kvco. Both are
       now measured on the whole IP. A larger C1 would shorten the tail's share in the window
       (+6.5 ppm at 1.5 times) but lengthens the settling time by the same ratio, which reads
       the same tail from 50 mV off (model: 6.0 µs as built, 8.8 µs at 1.5 times), so C1 stays.
     - ``loop`` at tt: 18.1 ppm and 6.6 % in the clean-clone CI run of 440e1f6, 25.6 ppm without
       the new presets (``signoff sim``); the margins stay listed (``case_loop_margin``). The
       model's window error and settling time against C1 (scratch linear model of the fitted tt
       lock point).
   * - R16
     - The modulator's share is about three times its white quantization.
     - medium
     - Open (``case_edge_model_bleed_floor``), traced in part. The edge model's in-band floor
       is the same -134.5 dBc/Hz with the bleed and mismatch, with the bleed alone and with
       neither, so the bleed does not fold noise. The modulator's LSB dither alone gives
       -134.4 dBc/Hz at 25 kHz, falling 20 dB a decade. Without the dither the loop still reads
       about 30 dB above ideal third-order shaping near 100 kHz, and neither a four times larger
       C2 nor another sampling instant moves it. That remainder is not traced.
     - ``model`` prints the modulator's share at every swept word (0.54 to 0.64 ps at ss_hot).
       Scratch runs of the edge model on the nominal parameters (word 8 + 0.025).
   * - DR22
     - The jitter row had about 2 dB left for the oscillator, and the model's sums of shared
       noise were wrong.
     - high
     - The sums as in R9. With the pump at 0.70 to 0.77 ps the oscillator's 1.29 to 1.37 ps is
       the largest share, and the row holds 0.26 ps of margin at the worst word.
     - ``model`` at ss_hot with the pump's contributors printed at the worst word.
   * - DR27
     - A pulsed bleed keeps its offset only by giving up most of its noise saving.
     - medium
     - The continuous bleed in strong inversion, as the plan prefers. No pulsed bleed was built.
     - ``incycle`` prints the mean UP width at every corner (3.48 ns at tt and 3.67 ns at
       ss_hot, with the reset pulse).

Review of the fifth landing
---------------------------

A review of the fifth landing ran CI on a clean clone alone on 8 cores and swept the pump's
dummy buffer and the loop's start by hand. Its findings and their state in this landing are
below. The figures come from ``signoff sim`` runs of one bench at one corner and from scratch
DC sweeps on this landing's code, unless a row names the clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R25
     - The pump's dummy buffer starved its tail below vctrl of about 0.7 V when cold, so vdum
       could stray from vctrl in a cycle without an UP pulse and kick vctrl at the next edge.
     - medium
     - A low-Vt PMOS pair on a two-unit tail, folded into the buffer's loads, carries vctrl
       below the NMOS pair's reach (Design failures, Dummy buffer starved when cold). The
       output sink is 64 units, twice the top trim, because a missing reference edge holds DN
       on and leaves all of UP in the dummy; with the old 8-unit sink vdum ran to the rail and
       the returning edge put 45 to 70 % of a cycle's bleed charge into vctrl at 0.50 V. The
       same bench found the cascode lines pulled up at ff and 125 °C (Design failures, Cascode
       line pulled up at ff and 125 °C).
     - ``make pump-buffer`` (schematic, this landing's pump): DC sweeps at ss and tt at -40 °C
       and ff and tt at 125 °C (1.71 V), where one of the two tails carries at least 96.5 % of
       its nominal current from 0.45 to 1.25 V and vdum stays within 4.5 mV of vctrl; transients
       at vctrl 0.50 and 1.20 V, trims 9 and 31, with ten reference edges and then ten divider
       edges removed, where vdum strays at most 33.2 mV and the returning edge puts at most
       1.6 % of a cycle's bleed charge into vctrl; the bleed 0.2994 to 0.3017 of UP and DN
       within 0.54 % of UP at trim 15 with the bypass open. 560 s and 156 s of CPU.
   * - R26
     - The lock row read the 200 ps step's own frequency tail (9 to 12 ppm in the model over
       the last microsecond) and the presets' error, not the hold of lock.
     - medium
     - The step is 100 ps and the run ends 2.7 µs after it. The bench prints the model's tail
       over the row's window for its own fitted lock point and fails a run where it exceeds a
       quarter of the row (Design failures, Lock row read the step's own tail).
     - ``make loop-presets``, three ``loop`` runs at tt side by side on the pump before its
       output sink was widened (commit f15dd7b with this landing's bench): as built 3.4 ppm,
       4.5 ps, 0.46 µs and 15.6 %; presets 1 mV higher 3.0 ppm, 7.0 ps, 0.50 µs and 9.7 %;
       1 mV lower 6.3 ppm, 7.1 ps, 0.43 µs and 18.6 %. The model's tail read +4.68 ppm in
       each. The agreement moves about 4.5 % a millivolt of preset (``case_loop_margin``).
       The clean-clone CI run of 4b05899 (this landing's pump): 5.0 ppm, 8.0 ps, 0.46 µs and
       14.6 %, the model's tail +4.69 ppm.
   * - R27
     - CI took about 352 CPU-minutes against the plan's 180, and the ``spur`` bench ran three
       whole lock runs a corner to find the divider's phase.
     - high while CI may get 2 cores
     - The ``spur`` bench measures the pump's UP current at the corner and trim and moves the
       lag once by the first run's charge, so it makes two lock runs at most (Design
       failures, Phase search of the spur bench at ff_cold). The 180 CPU-minutes stay listed
       (``case_ci_time``).
     - ``spur`` at each corner: 2 lock runs, 346 to 389 s of CPU a corner against about 600.
       The clean-clone CI run of 4b05899: 54.3 minutes of wall time and 306.4 CPU-minutes of
       printed bench CPU (settle 65.4, incycle 41.9, loop 40.3, quadrature 24.7, model 24.4,
       monitor 23.2, spur 19.5, vco 14.4, logic 4.7, the dividers 3.6, track 0.3; faults
       trim_half_weight 23.0, updn_swap 16.5, band_search_wrong_way 4.5), against about 352
       in the review's run.
   * - Small repairs
     - ``case_oscillator_loads`` spoke of the work's history, and the in-lock
       bench's bypass-release line printed vctrl's whole in-lock motion.
     - low
     - The pending row says what is built and what is not. The release line subtracts as long
       a span in lock, as the enable line does, with a known-answer test in either order.
     - ``incycle`` in the clean-clone CI run of 4b05899: the release adds 0.35, 0.33 and
       0.60 mV to vctrl at tt, ss_hot and ff_cold, the filtered lines move 0.010 mV at most,
       and the enable adds 0.42, 0.17 and 0.14 mV.

The specification's last parts
------------------------------

The plan's findings that close with the flow, the monitor's self-test and the datasheet stand
as follows. The figures come from the make targets named in each row, run on this landing's
code.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR28
     - A recalibration condition taken from the pump's window alone would cover temperatures in
       which no row is shown.
     - high
     - ``make temperature`` calibrates at the band search's worst lock points at each corner and
       both supply ends and steps the temperature both ways until the lock voltage leaves the
       window, or the model's bandwidth or margin, or the pump's matching, leaves its row. The
       datasheet states the smallest change, 5.5 K, as the condition for recalibration. The lock
       point moved 5.6 to 9.9 mV/K, not the plan's 10 to 14, and the matching stayed within
       0.29 % over every lock point inside the window, where the plan expected it to leave after
       4 to 5 K. The bandwidth row and the window set every limit.
     - ``make temperature``, six runs (``doc/temperature.rst``): ss at 1.89 V cooled from
       125 °C leaves the bandwidth row at 6 K (372.7 kHz), because its worst lock point already
       calibrates to 396.6 kHz. That corner and supply is not a sign-off corner, so the
       ``model`` bench never sees it. 32.3 CPU-minutes.
   * - DR17
     - No run sees the 20 mismatch samples together, so the spacing σ cannot be judged, and 20
       samples pin σ only to 0.79 to 1.37 times the estimate.
     - medium
     - The σ rows at 20 samples in CI, and ``make quadrature-mc`` at 200 samples.
     - ``make quadrature-mc`` at tt, 200 samples on the merged divider netlists and the final
       buffers: σ 0.59 to 0.64° a spacing against 0.73 (``doc/quadrature_mc.rst``).
