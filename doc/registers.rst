Control logic and registers
===========================

The control logic ``abalun_ctrl`` runs the start-up sequence, the band search and the pump trim,
detects lock and loss of lock, reads the frequency monitor and drives the MASH 1-1-1 modulator.
It runs on three clocks: the 100 MHz reference (``ref_clk``), the loop divider output
(``div_clk``) and the monitor divider output (``mon_clk``, f_osc/32). Every register is in the
reference domain, on an APB-style port.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Module
     - Clock
     - Function
   * - ``regs``
     - ref_clk
     - Register block on the APB port
   * - ``calibrator``
     - ref_clk
     - Bias settle, band search, Kvco counts, trim, loop closing and manual closing
   * - ``freq_monitor``
     - ref_clk, mon_clk
     - Counts mon_clk edges over 1,024, 4,096 or 16,384 reference cycles
   * - ``lock_detect``
     - ref_clk, div_clk
     - Compares div_clk edges with reference edges
   * - ``mash111``
     - div_clk
     - Modulator that gives the divider its modulus ``m``
   * - ``sync_bit``, ``reset_sync``, ``word_handshake``
     - all
     - Synchronisers, reset release in each domain, and the frequency word's handshake

Reset
-----

``rst_n`` is asserted asynchronously and released in each clock domain on the second edge of
that domain's clock. The div_clk and mon_clk domains stay in reset until their clocks run, which
is after the bias is enabled. Every flip-flop has a reset value. After reset the outputs are
``en`` = 0, ``band`` = 0, ``trim`` = 16, ``m`` = 8, ``cp_en`` = 0, ``cp_fast`` = 1, ``vsel`` = 00 and
every flag is 0.

In a testbench, assert ``rst_n`` by an event (from 1 or X to 0). A ``rst_n`` that starts at 0
by its declaration gives no falling edge, so the flops of a clock that is still stopped keep X.

Register map
------------

Addresses are byte addresses of 32-bit registers. ``pready`` is always 1. ``pslverr`` is asserted
for an address outside the map and for a write to a read-only register. Unused bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 10 10 14 30

   * - Address
     - Register
     - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x00
     - CTRL
     - start
     - 0
     - W
     - 0
     - Writing 1 starts the sequence, reads 0
   * -
     -
     - manual
     - 1
     - RW
     - 0
     - 1 closes the loop on the MANUAL codes without calibration
   * -
     -
     - window
     - 3:2
     - RW
     - 2
     - Closed-loop monitor window: 0 is 1,024, 1 is 4,096, 2 (or 3) is 16,384 cycles
   * - 0x04
     - FREQ
     - frac
     - 19:0
     - RW
     - 0
     - Fraction F in units of 2^-20
   * -
     -
     - nint
     - 23:20
     - RW
     - 8
     - Integer part. N = 4·(Nint + F)
   * - 0x08
     - MANUAL
     - band
     - 3:0
     - RW
     - 0
     - Band code for manual closing
   * -
     -
     - trim
     - 12:8
     - RW
     - 16
     - Pump trim for manual closing
   * - 0x0C
     - STATUS
     - locked
     - 0
     - R
     - 0
     - Lock detector output
   * -
     -
     - cal_done
     - 1
     - R
     - 0
     - Calibration finished and the loop is closed
   * -
     -
     - cal_fail
     - 2
     - R
     - 0
     - Calibration failed and the loop is open at vmid
   * -
     -
     - mon_fail
     - 3
     - R
     - 0
     - The monitor failed its self-test or a reading in lock (see Monitor checks)
   * -
     -
     - busy
     - 4
     - R
     - 0
     - Sequence running
   * -
     -
     - band
     - 11:8
     - R
     - 0
     - Band code driven to the oscillator
   * -
     -
     - trim
     - 20:16
     - R
     - 16
     - Trim code driven to the pump
   * -
     -
     - slips
     - 31:24
     - R
     - 0
     - Cycles slipped since lock was last declared
   * - 0x10
     - KVCO
     - count_vlo
     - 15:0
     - R
     - 0
     - Monitor count at vlo in the chosen band
   * -
     -
     - count_vhi
     - 31:16
     - R
     - 0
     - Monitor count at vhi in the chosen band
   * - 0x14
     - DCOUNT
     - dcount
     - 15:0
     - R
     - 0
     - count_vhi less count_vlo, two's complement
   * -
     -
     - count_band
     - 31:16
     - R
     - 0
     - Count at vmid in the chosen band
   * - 0x18
     - MONITOR
     - count
     - 15:0
     - R
     - 0
     - Last closed-loop monitor count
   * -
     -
     - window
     - 17:16
     - R
     - 2
     - Window of that count
   * -
     -
     - valid
     - 30
     - R
     - 0
     - The count came back from the monitor domain
   * -
     -
     - locked
     - 31
     - R
     - 0
     - Lock held for the whole window

The oscillator frequency of a reading is count × 32 × 100 MHz / window. At the target, a
16,384-cycle window counts 2048·(Nint + F).

Calibration
-----------

To calibrate, write the frequency word to FREQ and then write CTRL with start = 1 and
manual = 0. The word is taken when the sequence starts. A later write to FREQ goes to the
modulator but does not change the calibration's target. Writing start again at any time
restarts the sequence from the bias settle.

Each count is taken over 4,096 reference cycles, where the target count is 512·(Nint + F).
The logic compares counts with the target in units of 1/2048 count, which is exactly the
24-bit value of FREQ. A higher band code adds bank capacitance and so lowers the frequency.

The steps below are counted in reference cycles from the cycle in which the sequence sees
start. The times are those of the RTL with its default parameters in Icarus, for a monitor
that answers in four cycles after its window.

.. list-table::
   :header-rows: 1
   :widths: 6 54 16 24

   * - Step
     - Action
     - Outputs
     - Cycles
   * - 1
     - Settle the bias with the loop open at vmid, band 8
     - en = 1, vsel = 10, cp_en = 0
     - 2,560 (BIAS_WAIT)
   * - 2
     - Count the monitor in band 8 at vmid (self-test). A count outside SELF_TEST_LOW to
       SELF_TEST_HIGH sets ``mon_fail`` and ends the sequence here.
     - vsel = 10
     - 1 + 4,103
   * - 3
     - Search the band code from bit 3 to bit 0. Each trial sets its bit, waits, and counts
       at vmid. The bit is kept when the count is at or above the target.
     - vsel = 10
     - 4 × (64 + 4,103)
   * - 4
     - Count the band found (b) again. If the count of b + 1 from its trial lies nearer the
       target, b + 1 is chosen.
     - vsel = 10
     - 64 + 4,103
   * - 5
     - Force vlo, wait, count
     - vsel = 01
     - 2 + 2,048 + 4,102
   * - 6
     - Force vhi, wait, count
     - vsel = 11
     - 1 + 2,048 + 4,102
   * - 7
     - Check the failure rules, compute the trim and close the loop
     - vsel = 00, cp_en = 1
     - 9

The whole sequence takes 39,811 cycles (398 µs), of which the self-test takes one 4,096-cycle
window. The band code changes on the cycle after each
count is returned, and the monitor window opens two cycles after a wait ends.

Calibration fails when the target lies outside the chosen band's counts at vlo and vhi, or
when dcount is below 25. Then ``cal_fail`` is set, the loop stays open at vmid with the pump
off, and the trim stays at 16. Otherwise the trim is

  trim = round(21.76 · N / dcount), clamped to 1 to 31,

where N = 4·(Nint + F) and a half is rounded up. The logic computes it exactly as
round(17·FREQ / (25 · 2^13 · dcount)), so ``model/calibration.py`` gives the same code for
every word and count.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Parameter
     - Default
     - Use
   * - BIAS_WAIT
     - 2,560
     - Bias settle, at least 25 µs because the first 0.5 V step of vforce at ss_hot takes
       about 20 µs (top-level parameter)
   * - FORCE_WAIT
     - 2,048
     - Wait after each vforce change, 20.5 µs for steps of 0.2 V and 0.4 V
   * - BAND_WAIT
     - 64
     - Wait after each band change
   * - DCOUNT_FLOOR
     - 25
     - Smallest dcount that calibrates
   * - FAST_WAIT
     - 1,024
     - Time that ``cp_fast`` stays high after the trim was loaded or last changed (see below)
   * - TIMEOUT
     - 64
     - Cycles that the monitor waits for mon_clk to close a window
   * - SELF_TEST_LOW
     - 3,523
     - Lowest self-test count that passes (see Monitor checks)
   * - SELF_TEST_HIGH
     - 4,690
     - Highest self-test count that passes

The waits are not yet checked against the vforce and oscillator blocks at the corners.

If mon_clk stops, the monitor returns a count of 0 with valid = 0 after TIMEOUT cycles. The
self-test then fails with ``mon_fail``, about 4,100 + TIMEOUT cycles after the bias settle,
rather than hanging.

Manual closing
--------------

To close the loop on codes of your own, write MANUAL, then write CTRL with start = 1 and
manual = 1. The bias settles at vmid for BIAS_WAIT cycles with the manual band, then the loop
closes. While closed by hand, band and trim follow MANUAL at once, and ``cal_done`` stays 0.

Pump bypass
-----------

The charge pump's mirror gate lines are low-passed (about 2 MΩ and 50 pF, a corner near 1.6 kHz, on the
mirror lines, and 100 kΩ with 10 pF on the cascode lines),
and a bypass closes the filters while ``cp_fast`` is high. The calibrator holds ``cp_fast`` high
from reset and in every state before the trim is loaded (idle, bias settle, band search, Kvco
counts, trim computation and a failed calibration). It falls exactly FAST_WAIT reference cycles
after the trim output last changed, or after the loop closed if the trim did not change then.
A counter reloads whenever the trim output changes or the loop is not closed, so the load at the
end of calibration and every change of MANUAL.trim while closed by hand are covered. A MANUAL
write that leaves the trim unchanged does not raise ``cp_fast``.

A trim change is seen one cycle after it, so ``cp_fast`` rises on the cycle after the trim
output moves, or after a new start opens the loop. A MANUAL.trim write therefore raises it two
cycles after the write. ``cp_fast`` comes from a flip-flop that reset sets.

FAST_WAIT is 10.24 µs. In a transistor transient at ss, 125 °C and 1.71 V, a trim step from 11
to 20 with the bypass closed left every filtered line within 0.1 mV of its final value after
1.7 to 4.1 µs, and the bleed current within 0.1 % after 4.6 µs.

Lock detection
--------------

The lock detector runs while the loop is closed (cp_en = 1, vsel = 00). It counts div_clk edges
in Gray code, carries the count into the reference domain and subtracts the reference count. In
lock this difference takes one value, or two neighbouring values when the divider edge lies near
the sampling reference edge, because the modulator moves the divider edge by up to 2.5 ns.

Lock is declared after two 1,024-cycle windows in which the difference spans at most one and
the set of values is the same in both. A spread of two within a window restarts the count. In
lock, the distance of the difference outside that set is the number of slipped cycles
(STATUS.slips). Lock is lost when it reaches 2, and the detector starts again. A loop 3 MHz off
at the oscillator slips a cycle about every 1,070 reference cycles, so no two windows in a row
hold the same set and lock is never declared. The unit tests hold this at 3 MHz and 10 MHz.

Closed-loop monitor reading
---------------------------

While the loop is closed and no sequence runs, the monitor counts continuously over the window
in CTRL.window and each count replaces MONITOR. MONITOR.locked is set only when ``locked`` was 1
from the start to the end of that window.

Monitor checks
--------------

The monitor is checked before the band search and again in lock, so that a broken monitor is
reported as such and not as a target outside every band.

The self-test is the first count of every calibration, taken over 4,096 cycles in band 8 with
the loop open at vmid. The count must lie from SELF_TEST_LOW to SELF_TEST_HIGH (3,523 to 4,690),
which holds every band over the pump's window (0.50 to 1.20 V) at every corner. The span runs
from band 15 at 0.50 V in the ss_hot table (2.781 GHz, 3,559.8 counts) to band 0 at 1.20 V in the
ff_cold table (3.627 GHz, 4,642.3 counts). These are the logic testbench's corner tables, fitted to
the schematic blocks by ``tools/corner_tables.py`` in the signoff runs ``b2a-env-ss_hot`` and
``b2a-env-ff_cold``. Each end is widened by 1 % for the tables' own spread and by one count for the
window's phase. Later fits of the same blocks at tt and ss_hot (signoff runs ``check-model-tt``
and ``check-model-ss``, schematic) read 0.15 to 0.46 % below the tables. A stopped monitor
(count 0) and one that loses one edge in four (at most 3,166 counts in band 8 at vmid in any
table) both fail. If the count lies outside, ``mon_fail`` is set and the sequence stops. Then
``cal_fail`` stays 0, ``busy`` falls, and the loop stays open at vmid in band 8 with the pump off.

In lock, each 16,384-cycle reading is compared with the FREQ word that was in place when its
window opened. At the target the reading is 2048·(Nint + F), which is FREQ / 512, so the logic
compares 512 × count with FREQ exactly. The reading fails when it lies more than 200 ppm from
the target, that is when 5000 × \|512 × count − FREQ\| > FREQ. One count is about 61 ppm at
3.2 GHz, and a working monitor reads within one count of the target. A reading is judged only
when every condition below holds:

- the window was 16,384 cycles (CTRL.window = 2 or 3),
- ``locked`` was 1 from the start to the end of the window,
- STATUS.slips did not change during the window,
- FREQ was not written with a new word during the window,
- the count came back valid.

Other readings still replace MONITOR but are never judged, so a loop that slips or loses lock
reports loss of lock and never ``mon_fail``. A failed reading sets ``mon_fail`` one cycle after
it is stored in MONITOR, and the loop stays closed.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - mon_fail
     - Event
   * - Set
     - The self-test count lies outside SELF_TEST_LOW to SELF_TEST_HIGH
   * - Set
     - A judged 16,384-cycle reading lies more than 200 ppm from the FREQ word
   * - Cleared
     - Reset, or a write of CTRL with start = 1 (calibration or manual closing)

A later good reading does not clear ``mon_fail``.

Frequency word
--------------

The word reaches the modulator through a toggle handshake: a changed word is held still until
the divider domain has taken it whole and acknowledged it. A word written while a transfer is
in flight waits for it, and only the last of several quick writes is sent.
