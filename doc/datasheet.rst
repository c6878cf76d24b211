ABALUN datasheet
================

ABALUN is a fractional-N charge-pump PLL for the clock and strobe timing of a DRAM interface PHY
on SKY130. From a 100 MHz reference it gives four 800 MHz phases (0, 90, 180 and 270 degrees),
so that the strobe can sit a quarter cycle from the clock. An LC oscillator at 3.12 to 3.28 GHz
is divided by a CML divide-by-2 and a CML quadrature divide-by-2, and four CML-to-CMOS buffers
drive the phases. A TSPC multi-modulus divider (moduli 4 to 15), driven by a MASH 1-1-1
modulator, closes the loop through a three-state detector, a trimmed charge pump with a bleed,
and a series R1-C1 filter with C2 and a second pole R3-C3. The control logic searches the band,
measures the oscillator's gain, trims the pump so that the loop bandwidth stays near 500 kHz,
detects lock and loss of lock, and checks its own frequency monitor.

The pump's unit current is k·VDD across a resistor matched to R1, and the trim is computed from
two monitor counts taken at two taps of a VDD ladder. The loop gain Ip·Kvco·R1/N is therefore
set by resistor, capacitor and count ratios, and the supply and the sheet resistance cancel.

Block diagram
-------------

::

    ref_clk ─►┌─────┐ up/dn ┌────────┐ ┌──────────┐ ┌───────┐ vtune ┌─────┐3.2G┌──────┐1.6G┌──────────┐I,Q┌──────────┐ clk_i  clk_q
    100 MHz   │ PFD ├──────►│ CP     ├►│ R1-C1∥C2 ├►│ R3-C3 ├──────►│ VCO ├───►│CML ÷2├───►│CML quad÷2├──►│CML→CMOS×4├► clk_ib clk_qb
          ┌──►└─────┘       │ +bleed │ └────▲─────┘ └───────┘       └──▲──┘    └──────┘    └──────────┘   └─┬──────┬─┘ (800 MHz)
          │                 └──▲─────┘  vforce (calibration)      band[3:0]                          clk_i │      │ clk_q
          │  div_clk ┌────────────┐ m[3:0] ┌────────────┐                                                   │  ┌───▼──────┐
          └──────────┤ MMD 4..15  │◄───────┤ MASH 1-1-1 │◄── abalun_ctrl on ref_clk (APB registers)     │  │ ÷8 cells │ mon_clk
                     │ TSPC 2/3×3 │        └────────────┘                                                │  └──────────┘
                     └─────▲──────┘                                                                    │
                           └───────────────────────────────────────────────────────────────────────────┘

Ports
-----

The IP is the analog top ``abalun`` (``analog/abalun.sp``) and the control logic
``abalun_ctrl`` (``rtl/``), connected by the internal nets in the second table. A PHY sees
the ports of the first table.

.. list-table:: Ports of the IP
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V ±5 % analog and logic supply, and ground
   * - ref_clk
     - in
     - 100 MHz CMOS reference, 0 to VDD
   * - clk_i, clk_q, clk_ib, clk_qb
     - out
     - 800 MHz CMOS phases at 0, 90, 180 and 270°, each driving the PHY's 100 fF
   * - rst_n
     - in
     - Asynchronous reset of the logic, active low, released in each clock domain
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB-style register port in the ref_clk domain
   * - prdata[31:0], pready, pslverr
     - out
     - APB read data, always ready, error on an unmapped address or a write to a read-only register
   * - locked, cal_done, cal_fail, mon_fail
     - out
     - Status flags, also in the STATUS register
   * - lp, ln
     - analog
     - Ends of the oscillator's coil, which lies outside the drawn block (a pi model with Q of 10)

.. list-table:: Nets between the analog top and the logic
   :header-rows: 1
   :widths: 22 16 62

   * - Net
     - From
     - Function
   * - div_clk
     - analog
     - Output of the multi-modulus divider, about 100 MHz
   * - mon_clk
     - analog
     - Oscillator divided by 32, for the frequency monitor
   * - m[3:0]
     - logic
     - Modulus of the multi-modulus divider, 4 to 15, from the MASH 1-1-1
   * - band[3:0]
     - logic
     - Capacitor bank code; a higher code lowers the frequency
   * - trim[4:0]
     - logic
     - Pump current in units of its unit current
   * - en, cp_en, cp_fast
     - logic
     - Bias enable, pump enable, and the bypass of the pump's gate-line filters
   * - vsel[1:0]
     - logic
     - Forces vctrl to vlo, vmid or vhi of the VDD ladder during calibration, or releases it

Registers
---------

The registers are 32 bits wide at byte addresses, in the ref_clk domain. The fields, their reset
values and the calibration's steps are given in Control logic and registers.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 68

   * - Address
     - Register
     - Access
     - Contents
   * - 0x00
     - CTRL
     - RW
     - start (writing 1 starts a calibration), manual (close the loop on the MANUAL codes), window of
       the closed-loop monitor reading
   * - 0x04
     - FREQ
     - RW
     - Frequency word: nint (bits 23:20) and frac (bits 19:0, in units of 2^-20)
   * - 0x08
     - MANUAL
     - RW
     - Band and trim for manual closing
   * - 0x0C
     - STATUS
     - R
     - locked, cal_done, cal_fail, mon_fail, busy, band, trim and the cycles slipped since lock
   * - 0x10
     - KVCO
     - R
     - Monitor counts at vlo and vhi in the chosen band
   * - 0x14
     - DCOUNT
     - R
     - Their difference, and the count at vmid in the chosen band
   * - 0x18
     - MONITOR
     - R
     - Last closed-loop monitor count, its window, and whether lock held over it

Frequency word
--------------

The oscillator runs at N·f_ref with N = 4·(Nint + F), and each output phase at
(Nint + F)·f_ref. The modulator works on Nint = 7 or 8, so that its swing of −3 to +4 keeps the
moduli within 4 to 12. The specified range of 3.12 to 3.28 GHz gives outputs of 780 to 820 MHz.
For 800 MHz, write FREQ = 0x800000 (Nint 8, F 0).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.71 to 1.89 V
     - The pump's window of vctrl is 0.50 to 1.20 V at 1.71 V
   * - Junction temperature
     - −40 to 125 °C
     - After one calibration the IP holds its rows over a smaller change, see Temperature
   * - Reference
     - 100 MHz
     - Its phase-noise floor is taken as −150 dBc/Hz in the jitter estimate
   * - Output frequency
     - 780 to 820 MHz
     - Oscillator 3.12 to 3.28 GHz
   * - Load on each phase
     - 100 fF
     - The PHY's input, outside the IP; the buffers' own wires are inside
   * - Coil
     - pi model, Q of 10
     - Outside the drawn block

Calibration
-----------

After reset, write FREQ and then CTRL with start = 1. The logic settles the bias with the loop
open at vmid, checks its frequency monitor, searches the band by bisection on counts at vmid,
counts the chosen band at vlo and vhi, sets the trim to round(21.76·N/dcount) and closes the
loop. ``cp_fast`` holds the pump's filtered gate lines on their bypass until FAST_WAIT cycles
after the trim was loaded. ``locked`` rises after two 1,024-cycle windows without a slipped
cycle. Control logic and registers gives each step's length.

.. list-table:: Calibration timing (RTL defaults, 100 MHz reference)
   :header-rows: 1
   :widths: 50 20 30

   * - Step
     - Reference cycles
     - Time
   * - Bias settle, loop open at vmid
     - 2,560
     - 25.6 µs
   * - Monitor self-test, band 8 at vmid
     - 4,104
     - 41.0 µs
   * - Band search, four trials and a check of the neighbour
     - 20,835
     - 208 µs
   * - Counts at vlo and vhi in the chosen band
     - 12,303
     - 123 µs
   * - Trim and loop closing
     - 9
     - 0.09 µs
   * - Whole calibration
     - 39,811
     - 398 µs
   * - ``cp_fast`` held after the trim is loaded
     - 1,024
     - 10.2 µs
   * - ``locked`` after the loop has settled
     - at least 2,048
     - 20.5 µs

The loop settles within 8 µs of closing from 50 mV off its lock point (``settle`` bench, 4.3
to 7.4 µs over the corners), so the first window after ``cal_done`` still sees it move. In the
seven calibration cases of the ``logic`` bench (three words on the nominal table, the middle word
on each corner table, and a reset during the search), ``locked`` was seen 3,040 cycles after the
bench saw ``cal_done`` and read two registers (the RTL in Icarus around the model's edge plant,
``signoff sim`` run of f785d68). With the bench's 32-cycle poll this places
``locked`` 30.4 to 30.8 µs after ``cal_done``, three windows. A loop that is still settling
when the second window starts needs one more 1,024-cycle window (10.24 µs), so wait for
``locked`` rather than for a fixed time.

A target outside every band, or a Kvco count difference below 25, ends in ``cal_fail`` with the
loop parked at vmid. A monitor whose count at vmid lies outside the span of every band ends in
``mon_fail``, so that a stuck or edge-dropping monitor is never read as a target outside every
band. In lock, each 16,384-cycle monitor reading taken while no cycle slipped is compared with
the frequency word, and a reading more than 200 ppm away sets ``mon_fail``. A loop that slips
cycles drops ``locked`` at the second slipped cycle.

Temperature
-----------

The band and the trim are chosen once, at calibration. The oscillator drifts in its fixed band
as the die's temperature changes, which moves the lock point along the band, and the IP has no
tracker. Recalibrate the IP whenever its die temperature has moved more than 5.5 K, either way,
from the temperature of its last calibration. During a calibration the phases run open loop,
off their target, for about 0.4 ms.

The figure comes from ``make temperature`` (Temperature change after calibration), which
calibrates with the lock point at the worst place the band search can leave it, at tt,
ss_hot and ff_cold and at both supply ends, then steps the temperature both ways. The lock
voltage, the local Kvco and the pump's currents come from transistor runs of the oscillator
(tank loaded by both extracted dividers, as in the IP) and of the pump; the bandwidth and the
phase margin at the drifted lock point come from the model.

.. list-table:: Smallest temperature change held after one calibration
   :header-rows: 1
   :widths: 14 10 16 30 30

   * - Corner
     - VDD (V)
     - Calibrated at
     - Warmer
     - Cooler
   * - tt
     - 1.71
     - 27 °C
     - 22 K (bandwidth)
     - 26.5 K (lock)
   * - tt
     - 1.89
     - 27 °C
     - 20.5 K (lock)
     - 17 K (bandwidth)
   * - ss
     - 1.71
     - 125 °C
     - end of range
     - 15 K (bandwidth)
   * - ss
     - 1.89
     - 125 °C
     - end of range
     - 5.5 K (bandwidth)
   * - ff
     - 1.71
     - −40 °C
     - 17 K (bandwidth)
     - end of range
   * - ff
     - 1.89
     - −40 °C
     - 17 K (lock)
     - end of range

"Bandwidth" means that the model's bandwidth at the drifted lock point fell below 375 kHz
half a kelvin further, and "lock" that the lock voltage left the pump's window of 0.50 to
1.20 V. The phase margin stayed at or above 57.8° and UP and DN matched within 0.29 % at
every lock point inside the window. The smallest change, 5.5 K, is set by the slow process at
1.89 V, where the worst lock point already calibrates to 396.6 kHz at 125 °C.

Performance
-----------

Every row of the specification, at each corner, is in the table below. The corners are tt
(typical, 1.8 V, 27 °C), ss_hot (slow, 1.71 V, 125 °C, high resistance and capacitance) and
ff_cold (fast, 1.89 V, −40 °C, low resistance and capacitance). Each figure comes from the bench
named in its row, in the run named above the table. "Transistors" means the kit's device
models on the schematic, with the two drawn CML dividers simulated from their extracted
netlists (capacitance only, parallel fingers merged) wherever a bench holds them. "Model" means
the loop model fitted to transistor benches at the same corner in the same run. The logic's
rows come from Icarus and from the stock OpenROAD flow on the routed netlist.

.. include:: datasheet_rows.rst

The jitter row is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the oscillator's share combines its impulse sensitivity from charge
kicks in one transient with ``.noise`` at bias points of its cycle, and the pump's share comes
from ``.noise`` at its duty.

Plots
-----

The plots are generated by ``make datasheet`` from the run named above the table.

.. figure:: tuning_tt.png

   Tuning curves of the 16 bands at tt (``vco`` bench, transistors). The grey band is the
   specified range.

.. figure:: lock_tt.png

   Whole-IP lock transient at tt after a 100 ps reference step (``loop`` bench, transistors
   with the extracted dividers and the modulator in co-simulation).

.. figure:: phase_noise_ss_hot.png

   Phase noise at 800 MHz by source at ss_hot, the jitter row's corner (``model`` bench, estimate).

.. figure:: layout_cml_div2.png

   Drawn CML divide-by-2 (``cml_div2``).

.. figure:: layout_cml_quad_div2.png

   Drawn CML quadrature divide-by-2 (``cml_quad_div2``).
