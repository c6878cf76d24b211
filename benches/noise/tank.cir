* ABALUN oscillator device noise at one phase of its cycle
* The tank nodes are held at their waveform values at this phase, and the noise
* current into each holding source is read through a 1 V/A sensor. combo weighs
* the two by the impulse sensitivity of its node at this phase (rad/C), so its
* noise is that of the phase's rate of change (rad/s). tank_setting.inc gives
* the models, cells, codes, vtune, the held values and the two weights.
.include "tank_setting.inc"

* Oscillator with its bias, coil and first divider
vdd_ip VDD 0 {vdd}
xbias VDD 0 VDD nbias pbias iref_cp vlo vmid vhi vvar bias
xiref iref_cp iref_cp VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvco VDD 0 vtune band0 band1 band2 band3 outp outn pbias vvar vco
xcoil outp outn 0 coil
xdiv VDD 0 outp outn half_p half_n nbias cml_div2
vtune vtune 0 {vtune}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}

* Held tank, the weighted sum of its noise currents and their plain sum
vhold_p outp 0 dc {hold_p} ac 1
vhold_n outn 0 dc {hold_n}
hsense_p sense_p 0 vhold_p 1
hsense_n sense_n 0 vhold_n 1
eweigh_n weighted_n 0 sense_n 0 {isf_n}
eweigh_p combo weighted_n sense_p 0 {isf_p}
esum sense_sum sense_n sense_p 0 1

* KLU gives wrong .noise results, so the default solver stays.
.options vntol=1e-5 abstol=1e-9
.control
op
wrdata tank_current.txt vhold_p#branch vhold_n#branch

* Tank-frequency noise for the white part
* Each noise analysis makes a spectrum plot and then an integrated one, which
* is left current, so the spectrum plots are named (noise1, noise3 and so on).
noise v(combo) vhold_p lin 3 3.1e9 3.3e9
setplot noise1
wrdata tank_white.txt onoise_spectrum

* Each device's low-frequency noise into either node and into both
set wr_vecnames
set wr_singlescale
noise v(sense_p) vhold_p dec 5 1e3 1e8 1
setplot noise3
wrdata tank_low_p.txt all
noise v(sense_n) vhold_p dec 5 1e3 1e8 1
setplot noise5
wrdata tank_low_n.txt all
noise v(sense_sum) vhold_p dec 5 1e3 1e8 1
setplot noise7
wrdata tank_low_sum.txt all

* Varactor gate noise
unset wr_vecnames
noise v(xvco.gp) vhold_p dec 5 1e3 1e8
setplot noise9
wrdata tank_gate.txt onoise_spectrum
quit
.endc
.end
