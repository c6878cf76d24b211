Corner crossings
================

The three sign-off corners pair slow transistors with high temperature, low supply and high
resistance and capacitance (ss_hot), and fast transistors with low temperature, high supply and
low resistance and capacitance (ff_cold). The specification's ranges (1.8 V ±5 %, -40 to
125 °C, the kit's process and passive corners) also allow the combinations in between. Each
block's shortest bench is run once at four such crossings, outside CI, and every result is kept
below, failures too.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 8 10 48

   * - Crossing
     - Process
     - VDD (V)
     - Temp (°C)
     - Res and cap
     - What it stresses
   * - ``ss_cold``
     - ss
     - 1.71
     - -40
     - high
     - Slow transistors with their highest thresholds at the lowest supply, so the oscillator's
       start-up gain and every headroom are at their least.
   * - ``ff_hot``
     - ff
     - 1.71
     - 125
     - low
     - Fast transistors at the hot end and low supply, with the largest leakage and the
       smallest resistors and MIM capacitors.
   * - ``tt_cold_rc_high``
     - tt
     - 1.89
     - -40
     - high
     - Passives against transistors at the cold end. The beta multiplier's current falls with
       high resistance and with the higher mobility at -40 °C, so the tank's tail current is
       at its lowest, while the bank and fixed MIM capacitors are at their largest.
   * - ``tt_hot_rc_low``
     - tt
     - 1.71
     - 125
     - low
     - Passives against transistors at the hot end. The pump's unit current (k·VDD across
       res_high_po) is at its largest where the mirrors have the least headroom, and the
       R3-C3 post-filter's pole is at its highest, so the least reference ripple is removed.

The other two passive crossings (res and cap high at the hot end, low at the cold end) are the
sign-off corners' own pairings at tt process, and lie between tt and the sign-off extremes.

Running the crossings
---------------------

Run all of them with::

    make crossings

The target runs ``tools/crossings.py``, which writes ``build/crossings.toml`` (a copy of
``signoff/abalun.toml`` with the four crossings added as corners, so that every bench is still
judged against the locked limits that it includes) and checks it with ``signoff validate``.
It then runs ``signoff sim build/crossings.toml BENCH --corner CROSSING`` for each run below,
one at a time, and writes each run into ``build/crossings/BENCH-CROSSING`` with a summary in
``build/crossings/summary.md``. The target fails when a run gives no figure or misses a row.
You can repeat single runs, for example ``python3 tools/crossings.py spur:ss_cold``.

.. list-table::
   :header-rows: 1
   :widths: 12 36 14

   * - Bench
     - Blocks it covers
     - Crossings
   * - ``vco``
     - bias, coil, oscillator, first divider
     - all four
   * - ``spur``
     - bias, detector, pump, filter, forcing switches (off), oscillator as the load on vtune
     - all four
   * - ``incycle``
     - the whole IP, with dividers, buffers, MMD and forcing switches
     - ``ss_cold`` only, because one run takes about 18 minutes of a core

Results
-------

Every figure below comes from schematic transistors (no layout is drawn yet). The first
table is one ``make crossings`` run with the oscillator's first NMOS pair, in the run folders
named under ``build/crossings/``. The oscillator then failed to start at ``ss_cold`` (see the
last section), its NMOS pair was changed to the kit's low-threshold device, and the ``vco``
bench was run again at all four crossings and the ``spur`` bench at ``ss_cold``, each with
``signoff sim build/crossings.toml BENCH --corner CROSSING`` on a copy of the tree with the
changed oscillator. The second table holds those runs. The ``spur`` runs at the other three
crossings and the ``incycle`` run were not repeated with the new pair.

.. list-table::
   :header-rows: 1
   :widths: 14 8 50 8 20

   * - Crossing
     - Bench
     - Figures against their rows
     - Result
     - Run folder
   * - ``ss_cold``
     - ``vco``
     - No range or overlap figure. Bands 0 to 7 oscillate (amplitude 1.05 to 0.91 V, 3.55 to
       3.60 mA), and vvar settles within 2 mV only after 16 to 52 ns. Band 8 reaches 19 mV and
       band 9 6 mV, and bands 10 to 15 do not start (below 1 mV, supply current falling to
       0.97 mA), so the bench stops on band 10 or 11 not rising with vtune. Band 7 spans 3.080
       to 3.155 GHz, so the bands that run still cover 3.12 to 3.28 GHz.
     - fail
     - ``vco-ss_cold``
   * - ``ff_hot``
     - ``vco``
     - range_low 2.993 GHz (at most 3.12), range_high 3.515 GHz (at least 3.28),
       band_overlap 51.0 to 58.2 % (at least 30). Kvco count difference 40.4 to 56.9,
       amplitude at least 1.25 V, vvar settled in 13 to 15 ns.
     - pass
     - ``vco-ff_hot``
   * - ``tt_cold_rc_high``
     - ``vco``
     - range_low 2.803 GHz, range_high 3.473 GHz, band_overlap 55.0 to 60.1 %. Kvco count
       difference 66.6 to 92.0, amplitude 0.75 to 1.04 V at 3.57 to 3.67 mA.
     - pass
     - ``vco-tt_cold_rc_high``
   * - ``tt_hot_rc_low``
     - ``vco``
     - range_low 3.001 GHz, range_high 3.522 GHz, band_overlap 51.5 to 58.2 %. Kvco count
       difference 40.8 to 57.5, amplitude at least 1.27 V.
     - pass
     - ``vco-tt_hot_rc_low``
   * - ``ss_cold``
     - ``spur``
     - No figure. The band scan stopped at band 6, whose varactor gate still moved 34.5 mV
       inside its measurement window, for the same cause as the ``vco`` run.
     - fail
     - ``spur-ss_cold``
   * - ``ff_hot``
     - ``spur``
     - ref_spur −64.6 dBc (at most −40). Band 8, trim 15, lock at 0.816 V, Kvco 98.6 MHz/V,
       1.20 mV at 100 MHz on vtune.
     - pass
     - ``spur-ff_hot``
   * - ``tt_cold_rc_high``
     - ``spur``
     - ref_spur −71.6 dBc. Band 5, trim 8, lock at 0.971 V, Kvco 148.0 MHz/V, 0.354 mV on vtune.
     - pass
     - ``spur-tt_cold_rc_high``
   * - ``tt_hot_rc_low``
     - ``spur``
     - ref_spur −65.0 dBc. Band 8, trim 15, lock at 0.727 V, Kvco 95.7 MHz/V, 1.17 mV on vtune.
     - pass
     - ``spur-tt_hot_rc_low``
   * - ``ss_cold``
     - ``incycle``
     - No figure. The band scan stopped at band 6 as in the ``spur`` run, before any whole-IP
       run.
     - fail
     - ``incycle-ss_cold``

.. list-table::
   :header-rows: 1
   :widths: 14 8 50 8 20

   * - Crossing
     - Bench
     - Figures against their rows, low-threshold NMOS pair
     - Result
     - Run folder
   * - ``ss_cold``
     - ``vco``
     - range_low 2.812 GHz (at most 3.12), range_high 3.472 GHz (at least 3.28), band_overlap
       50.8 to 55.6 % (at least 30). Kvco count difference 58.6 to 81.8, amplitude at least
       0.75 V, vvar settled in 5 to 13 ns, 3.58 to 3.66 mA.
     - pass
     - ``e-v1-vco-ss_cold``
   * - ``ff_hot``
     - ``vco``
     - range_low 2.975 GHz, range_high 3.484 GHz, band_overlap at least 52.0 %. Kvco count
       difference 39.8 to 55.9, vvar settled in 7 to 13 ns.
     - pass
     - ``e-v1-vco-ff_hot``
   * - ``tt_cold_rc_high``
     - ``vco``
     - range_low 2.807 GHz, range_high 3.470 GHz, band_overlap at least 56.0 %. Kvco count
       difference 66.3 to 93.9.
     - pass
     - ``e-v1-vco-tt_cold_rc_high``
   * - ``tt_hot_rc_low``
     - ``vco``
     - range_low 2.991 GHz, range_high 3.506 GHz, band_overlap at least 52.1 %. Kvco count
       difference 40.7 to 57.3.
     - pass
     - ``e-v1-vco-tt_hot_rc_low``
   * - ``ss_cold``
     - ``spur``
     - ref_spur −70.9 dBc (at most −40). Band 5, trim 10, lock at 0.863 V, Kvco 141 MHz/V.
     - pass
     - ``e-v1-spur-ss_cold``

Slow and cold oscillator
------------------------

The oscillator used to stop short of starting in bands 8 to 15 at ``ss_cold``. The tail current
was not the cause. With standard NMOS the two pairs in series needed all but 30 mV of 1.71 V at
ss and -40 °C, so the tail sat in triode and the gain barely exceeded the loss of the
lower-frequency bands, whose coil parallel resistance falls with the square of the frequency.
The beta multiplier's current is 31 % lower at both cold high-resistance crossings, and
``tt_cold_rc_high`` still starts every band because its tail keeps 161 mV. The NMOS pair is now
the kit's low-threshold device, and every band starts at ``ss_cold``. The ``incycle`` bench has
not been run at ``ss_cold`` with the new pair.
