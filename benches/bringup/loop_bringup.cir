* ABALUN behavioural loop bring-up

.param vdd=1.8
.param ip=75.2u
.param bleed={0.3*ip}
.param f0=3.2e9
.param kvco=85e6
.param vcenter=0.85
.param tref=10n
.param tedge=50p
.param tfirst=1n
.param tshift=200p
.param phscale=1e-9

* Reference with a 200 ps late step at tstep
* Both copies are low at the switch instant, so the mux makes no glitch.
Vref0 ref0 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
Vref1 ref1 0 pulse(0 {vdd} {tfirst+tshift} {tedge} {tedge} {tref/2-tedge} {tref})
Bref ref 0 V = time < tstep ? V(ref0) : V(ref1)

* Three-state detector
aref [ref] [refd] tocmos
.model tocmos adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ahigh high pullup
.model pullup d_pullup(load=0)
aup high refd null rst up upb flop
adn high fbd null rst dn dnb flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
arst [up dn] rst resetgate
.model resetgate d_and(rise_delay=150p fall_delay=20p)

* Pump and bleed
aswitch [up dn] [upa dna] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
Gup 0 vctrl upa 0 {ip}
Gdn vctrl 0 dna 0 {ip}
Ibleed vctrl 0 {bleed}

* Loop filter
R1 vctrl n1 16.7k
C1 n1 0 82p
C2 vctrl 0 4.7p
R3 vctrl vtune 10k
C3 vtune 0 1.33p

* Oscillator phase in cycles
* The integrator runs on phscale farads so that its current stays near 3 A.
Bosc 0 ph I = phscale*(f0 + kvco*(V(vtune) - vcenter))
Cph ph 0 {phscale}
Bvco vco 0 V = {vdd/2}*(1 + sin(2*pi*V(ph)))

* Divide by 4 to clk_i
Bclk clk_i 0 V = {vdd/2}*(1 + sin(pi/2*V(ph)))

* Word, presets and divider
* divider.inc is written by run_bringup.py. It sets the presets on the
* locked ripple cycle, tstep and tstop, and drives the digital divider
* output fbd from clk_i, either by a modulus table or through d_cosim.
.include divider.inc

.ic v(ph)={phase0} v(vctrl)={vctrl0} v(n1)={vc1} v(vtune)={vtune0}

.options method=trap
.tran 5p {tstop} 0 6.25p uic
.save v(clk_i) v(vctrl) v(vtune) v(n1) v(ph) v(upa) v(dna)

.control
set filetype=binary
run
rusage trantime tranpoints traniter
write loop_bringup.raw
quit
.endc

.end
