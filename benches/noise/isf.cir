* ABALUN oscillator impulse sensitivity from charge kicks
* Three copies of the oscillator share one transient, so that they share every
* time step: an unkicked reference and two copies kicked on outp, the second
* with twice the charge. isf_setting.inc gives the models, cells, codes, vtune,
* the time step, the stop time and the two kick sources into small_p and large_p.
.include "isf_setting.inc"

* Oscillator with its own bias, coil and first divider as load
.subckt oscillator_copy VDD outp outn vtune band0 band1 band2 band3
xbias VDD 0 VDD nbias pbias iref_cp vlo vmid vhi vvar bias
xiref iref_cp iref_cp VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvco VDD 0 vtune band0 band1 band2 band3 outp outn pbias vvar vco
xcoil outp outn 0 coil
xdiv VDD 0 outp outn half_p half_n nbias cml_div2
ikick_start outp outn pulse(0 200u 0.2n 50p 50p 0.3n 1)
.ends oscillator_copy

* Supply, tuning voltage and band code
vdd_ip VDD 0 {vdd}
vtune vtune 0 {vtune}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}

* Reference and kicked copies
xreference VDD ref_p ref_n vtune band0 band1 band2 band3 oscillator_copy
xsmall VDD small_p small_n vtune band0 band1 band2 band3 oscillator_copy
xlarge VDD large_p large_n vtune band0 band1 band2 band3 oscillator_copy

* A tighter reltol keeps Newton's error well below the kicks' few millivolts.
.options method=trap xmu=0.49 reltol=1e-4 vntol=1e-5 abstol=1e-9
.tran {tstep} {tstop} 0 {tstep}
.control
set filetype=binary
run
write isf.raw v(ref_p) v(ref_n) v(small_p) v(small_n) v(large_p) v(large_n) v(xreference.vvar) v(xreference.xvco.gp) v(xreference.xvco.gn)
rusage all
quit
.endc
.end
