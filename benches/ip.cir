* ABALUN whole transistor IP from a preset lock point
* setting.inc is written for each run: models, cells, the band and trim codes
* tied to the rails, presets, the modulator's image, the reference and enable
* waveforms, the saved vectors and the time step.
.include "setting.inc"

* Supplies of the IP and of the bench's own gates
* Every source here carries a standing current, because Newton could not converge
* on the near-zero currents of sources that drive only gates.
vip VDD 0 {vdd}
vbench vdd_bench 0 {vdd}
rbench_load vdd_bench 0 1k

* IP with its coil, loop closed and forcing switches open
xdut VDD 0 ref_clk clk_i clk_q clk_ib clk_qb div_clk mon_clk band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 m0 m1 m2 m3 cp_en cp_fast 0 0 vdd_bench lp ln abalun
xcoil lp ln 0 coil

* Start the tank with a short current kick
* A differential .ic on the tank stops the operating point at ff_cold.
ikick lp ln pulse(0 200u 0.2n 50p 50p 0.3n 1)

* Phase loads and the logic's clock pins
cload_i clk_i 0 100f
cload_ib clk_ib 0 100f
cload_q clk_q 0 100f
cload_qb clk_qb 0 100f
xdiv_pin div_clk 0 0 vdd_bench vdd_bench div_clk_buf sky130_fd_sc_hd__clkbuf_1
xmon_pin mon_clk 0 0 vdd_bench vdd_bench mon_clk_pin sky130_fd_sc_hd__clkbuf_1

* Modulator in co-simulation, clocked by div_clk through the logic's clock pin
.model modulator_clock adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model modulator_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+ t_rise=100p t_fall=100p
aclock [div_clk_buf] [modulator_clk] modulator_clock
amodulator [modulator_clk] [digital_m0 digital_m1 digital_m2 ~digital_m3] modulator
am0 [digital_m0] [bridge_m0] modulator_output
am1 [digital_m1] [bridge_m1] modulator_output
am2 [digital_m2] [bridge_m2] modulator_output
am3 [digital_m3] [bridge_m3] modulator_output

* Kit buffers into the divider's modulus inputs
xbuf_m0 bridge_m0 0 0 vdd_bench vdd_bench m0 sky130_fd_sc_hd__buf_1
xbuf_m1 bridge_m1 0 0 vdd_bench vdd_bench m1 sky130_fd_sc_hd__buf_1
xbuf_m2 bridge_m2 0 0 vdd_bench vdd_bench m2 sky130_fd_sc_hd__buf_1
xbuf_m3 bridge_m3 0 0 vdd_bench vdd_bench m3 sky130_fd_sc_hd__buf_1

* Reference through 50 ohm and two kit inverters, pump enable and bypass through kit buffers
rref ref_source ref_in 50
rref_high ref_source vdd_bench 5k
rref_low ref_source 0 5k
renable_high enable_source vdd_bench 5k
renable_low enable_source 0 5k
xref1 ref_in 0 0 vdd_bench vdd_bench ref_mid sky130_fd_sc_hd__inv_1
xref2 ref_mid 0 0 vdd_bench vdd_bench ref_clk sky130_fd_sc_hd__inv_1
xbuf_en enable_source 0 0 vdd_bench vdd_bench cp_en sky130_fd_sc_hd__buf_1
rfast_high fast_source vdd_bench 5k
rfast_low fast_source 0 5k
xbuf_fast fast_source 0 0 vdd_bench vdd_bench cp_fast sky130_fd_sc_hd__buf_1

* Preset the filter at the lock point
.ic v(xdut.vctrl)={vctrl0} v(xdut.xfilter.zero)={vzero0} v(xdut.vtune)={vtune0}

* Damp trap slightly, restore the analog trtol, and give nodes and currents near
* zero floors of 10 uV and 1 nA
* With the default floors of 1 uV and 1 pA, Newton could not converge on the
* currents of sources that drive only gates, nor on the internal source nodes of
* grounded transistors, once the pump ran: the solution of this deck varies by
* about a microvolt from iteration to iteration, and the run stopped on
* "timestep too small" some 40 ns after the pump started.
* At ff_cold Newton, gmin stepping and source stepping all failed on this deck,
* and ngspice's transient operating point either stopped on "timestep too small"
* or gave a different divider state on each pass, alternating with the
* co-simulated modulator's clock until ngspice gave up. The likely cause (not
* proven) is the dynamic nodes of the TSPC divider, which have almost no DC path
* at -40 C. With a 10 G shunt from every node to ground (100 pS: 0.1 nA at 1 V,
* against microamps on every bias node) the operating point converged in scratch
* runs at tt, ss_hot and ff_cold (two presets) by gmin or source stepping or the
* transient operating point.
.options rshunt=1e10
.options method=trap xmu=0.49 klu xtrtol=7 vntol=1e-5 abstol=1e-9
.tran {tstep} {tstop} 0 {tstep}

.control
run
rusage all
set filetype=binary
write ip.raw
.endc
.end
