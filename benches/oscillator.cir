* LC oscillator with its bias, coil and first divider, one transient a band
* oscillator.inc is written for each run: models, cells, integration options,
* the vtune waveform, and the control lines that run each band and save its vectors.
.include "oscillator.inc"
.options method=trap

* Band code bits
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}

* Supplies, the oscillator's own apart so that its current can be read
vvco VDD 0 {vdd}
vaux VDDA 0 {vdd}

* Bias block, with a pump-like diode on iref_cp
xbias VDDA 0 VDDA nbias pbias iref_cp vlo vmid vhi vvar bias
xiref iref_cp iref_cp VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Oscillator, coil and first divider
xvco VDD 0 vtune band0 band1 band2 band3 outp outn pbias vvar vco
xcoil outp outn 0 coil
xdiv VDDA 0 outp outn divp divn nbias cml_div2

* Band code
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}

* Start the tank with a short current kick
ikick outp outn pulse(0 200u 0.2n 50p 50p 0.3n 1)

.end
