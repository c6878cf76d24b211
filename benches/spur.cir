* ABALUN reference spur: detector, pump, filter and bias in lock
* spur.inc is written for each run: models, cells, the band and trim codes
* tied to the rails, the filter presets, the reference, divider and enable
* waveforms, the saved vectors and the time step.
.include "spur.inc"

* Supplies of the IP blocks and of the bench's own gates
vip VDD 0 {vdd}
vbench vdd_bench 0 {vdd}
rbench_load vdd_bench 0 1k

* Bias, detector, pump, forcing switches and filter as the IP wires them
xbias VDD 0 vdd_bench nbias pbias iref_cp vlo vmid vhi vvar bias
xpfd VDD 0 ref_clk div_clk up upb dn dnb pfd
xcp VDD 0 up upb dn dnb iref_cp trim0 trim1 trim2 trim3 trim4 cp_en 0 vctrl cp
xvforce VDD 0 vctrl vlo vmid vhi 0 0 vforce
xfilter vctrl vtune 0 loop_filter

* Oscillator on vtune with its coil and first divider
* The running tank sets the varactors' large-signal load on vtune, which a
* quiet tank would not.
xvco VDD 0 vtune band0 band1 band2 band3 lp ln pbias vvar vco
xcoil lp ln 0 coil
xdiv2 VDD 0 lp ln half_p half_n nbias cml_div2
ikick lp ln pulse(0 200u 0.2n 50p 50p 0.3n 1)

* Wire loads of the IP
cw_lp lp 0 15f
cw_ln ln 0 15f
cw_half_p half_p 0 8f
cw_half_n half_n 0 8f
cw_div_clk div_clk 0 8f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_vctrl vctrl 0 10f
cw_vtune vtune 0 12f
cw_nbias nbias 0 30f
cw_pbias pbias 0 20f
cw_iref iref_cp 0 10f
cw_vvar vvar 0 10f

* Reference through 50 ohm and two kit inverters
rref ref_source ref_in 50
rref_high ref_source vdd_bench 5k
rref_low ref_source 0 5k
xref1 ref_in 0 0 vdd_bench vdd_bench ref_mid sky130_fd_sc_hd__inv_1
xref2 ref_mid 0 0 vdd_bench vdd_bench ref_clk sky130_fd_sc_hd__inv_1

* Divider output through 50 ohm and two kit inverters, loaded by the logic's clock pin
rdiv div_source div_in 50
rdiv_high div_source vdd_bench 5k
rdiv_low div_source 0 5k
xdiv1 div_in 0 0 vdd_bench vdd_bench div_mid sky130_fd_sc_hd__inv_1
xdiv2_drv div_mid 0 0 vdd_bench vdd_bench div_clk sky130_fd_sc_hd__inv_1
xdiv_pin div_clk 0 0 vdd_bench vdd_bench div_clk_buf sky130_fd_sc_hd__clkbuf_1

* Pump enable through a kit buffer
renable_high enable_source vdd_bench 5k
renable_low enable_source 0 5k
xbuf_en enable_source 0 0 vdd_bench vdd_bench cp_en sky130_fd_sc_hd__buf_1

* Preset the filter at the lock voltage
.ic v(vctrl)={vctrl0} v(xfilter.zero)={vzero0} v(vtune)={vtune0}

* A 10 GOhm shunt from every node, as in the whole IP's deck: without it the operating
* point at ff_cold failed gmin and source stepping with the merged dividers, and ngspice's
* transient operating point dropped the presets (see the design failures)
.options rshunt=1e10
* Use the tuning runs' integration settings
.options method=trap xmu=0.49 vntol=1e-5 abstol=1e-9
.tran {tstep} {tstop} 0 {tstep}

.control
run
rusage all
set filetype=binary
write spur.raw
.endc
.end
