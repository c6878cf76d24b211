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
