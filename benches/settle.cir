* ABALUN settling run with behavioural oscillator and dividers
* setting.inc is written for each run: models, cells, the band and trim codes
* tied to the rails, the fitted oscillator table and step response, presets,
* the modulator's and divider's images, the reference and enable waveforms,
* the saved vectors, the time step and the runaway watch's levels.
.include "setting.inc"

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

* Wire loads of the IP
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
cw_clk_i clk_i 0 6f

* Oscillator's loads on vtune, vvar and pbias
* The varactor branches of the oscillator, with their tank ends on ground,
* load vtune and vvar as the quiet tank would.
xload_ccp 0 gp sky130_fd_pr__cap_mim_m3_1 W=38.2 L=38.2
xload_rvp gp vvar 0 sky130_fd_pr__res_high_po_1p41 L=2.3
xload_mvp vtune gp vtune vtune sky130_fd_pr__nfet_01v8 W=172 L=0.5 nf=32 ad=25.72 as=25.72 pd=186.9 ps=186.9
xload_ccn 0 gn sky130_fd_pr__cap_mim_m3_1 W=38.2 L=38.2
xload_rvn gn vvar 0 sky130_fd_pr__res_high_po_1p41 L=2.3
xload_mvn vtune gn vtune vtune sky130_fd_pr__nfet_01v8 W=172 L=0.5 nf=32 ad=25.72 as=25.72 pd=186.9 ps=186.9
xload_tail VDD pbias VDD VDD sky130_fd_pr__pfet_01v8 W=600 L=0.5 nf=60 ad=88.45 as=88.45 pd=627.7 ps=627.7

* Tail gates of the two CML dividers on nbias
xload_tail1 0 nbias 0 0 sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=9 ad=7.25 as=7.25 pd=50.32 ps=50.32
xload_tail2 0 nbias 0 0 sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=9 ad=7.25 as=7.25 pd=50.32 ps=50.32
xload_tail3 0 nbias 0 0 sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=9 ad=7.25 as=7.25 pd=50.32 ps=50.32
xload_tail4 0 nbias 0 0 sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=9 ad=7.25 as=7.25 pd=50.32 ps=50.32

* Behavioural oscillator: tuning step response, then f(vtune) from the fitted table
bfast 0 fast I={1p/tau_fast}*(v(vtune)-v(fast))
cfast fast 0 1p
bslow 0 slow I={1p/tau_slow}*(v(vtune)-v(slow))
cslow slow 0 1p
bfrequency osc_ghz 0 V={(1-slow_share)*1e-9}*pwl(min(max(v(fast),l0),l4),l0,f0,l1,f1,l2,f2,l3,f3,l4,f4)
+ +{slow_share*1e-9}*pwl(min(max(v(slow),l0),l4),l0,f0,l1,f1,l2,f2,l3,f3,l4,f4)

* Run clk_i at a quarter of the oscillator's frequency
* The digital oscillator queues each edge at its computed time, so the edges do
* not depend on the analog time step.
.model oscillator d_osc cntl_array=[0 10] freq_array=[0 2.5e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
.model clock_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+ t_rise=50p t_fall=50p
aoscillator osc_ghz clock_digital oscillator
aclock_out [clock_digital] [clock_source] clock_output

* Feed clk_i through 50 ohm and two kit inverters
rclock clock_source clock_in 50
xclock1 clock_in 0 0 vdd_bench vdd_bench clock_mid sky130_fd_sc_hd__inv_2
xclock2 clock_mid 0 0 vdd_bench vdd_bench clk_i sky130_fd_sc_hd__inv_4

* Output load and the divider's clock gates on clk_i
cload_i clk_i 0 100f
xmmd_pin_p VDD clk_i VDD VDD sky130_fd_pr__pfet_01v8 W=3.68 L=0.15 nf=4 ad=0.5336 as=0.8004 pd=5.8 ps=8.7
xmmd_pin_n 0 clk_i 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=6.32 ps=9.48

* Modulator and behavioural loop divider in one co-simulation
* The divider counts the oscillator's edges and loads the buffered modulus at each output edge. A
* digital buffer adds the rest of the fitted clk_i to div_clk delay.
.model logic_clock adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model divider_modulus adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model modulator_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+ t_rise=100p t_fall=100p
.model divider_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+ t_rise=50p t_fall=50p
aclock [div_clk_buf] [modulator_clk] logic_clock
amodulus [m0 m1 m2 m3] [modulus0 modulus1 modulus2 modulus3] divider_modulus
alogic [modulator_clk clock_digital modulus0 modulus1 modulus2 modulus3]
+ [digital_m0 digital_m1 digital_m2 ~digital_m3 divider_count] logic
adelay divider_count divider_out divider_delay
adivider_out [divider_out] [divider_source] divider_output
am0 [digital_m0] [bridge_m0] modulator_output
am1 [digital_m1] [bridge_m1] modulator_output
am2 [digital_m2] [bridge_m2] modulator_output
am3 [digital_m3] [bridge_m3] modulator_output

* Divider output through 50 ohm and the kit inverters of its driver
rdiv divider_source divider_in 50
xdiv1 divider_in 0 0 vdd_bench vdd_bench divider_mid sky130_fd_sc_hd__inv_1
xdiv2 divider_mid 0 0 vdd_bench vdd_bench div_clk sky130_fd_sc_hd__inv_2
xdiv_pin div_clk 0 0 vdd_bench vdd_bench div_clk_buf sky130_fd_sc_hd__clkbuf_1

* Kit buffers into the divider's modulus inputs
xbuf_m0 bridge_m0 0 0 vdd_bench vdd_bench m0 sky130_fd_sc_hd__buf_1
xbuf_m1 bridge_m1 0 0 vdd_bench vdd_bench m1 sky130_fd_sc_hd__buf_1
xbuf_m2 bridge_m2 0 0 vdd_bench vdd_bench m2 sky130_fd_sc_hd__buf_1
xbuf_m3 bridge_m3 0 0 vdd_bench vdd_bench m3 sky130_fd_sc_hd__buf_1

* Reference through 50 ohm and two kit inverters, pump enable through a kit buffer
rref ref_source ref_in 50
rref_high ref_source vdd_bench 5k
rref_low ref_source 0 5k
renable_high enable_source vdd_bench 5k
renable_low enable_source 0 5k
xref1 ref_in 0 0 vdd_bench vdd_bench ref_mid sky130_fd_sc_hd__inv_1
xref2 ref_mid 0 0 vdd_bench vdd_bench ref_clk sky130_fd_sc_hd__inv_1
xbuf_en enable_source 0 0 vdd_bench vdd_bench cp_en sky130_fd_sc_hd__buf_1

* Preset the filter and the oscillator's state off lock
.ic v(vctrl)={vctrl0} v(xfilter.zero)={vzero0} v(vtune)={vtune0}
.ic v(fast)={vtune0} v(slow)={vtune0}

* Use the whole-IP deck's integration settings
.options method=trap xmu=0.49 klu xtrtol=7 vntol=1e-5 abstol=1e-9
.tran {tstep} {tstop} 0 {tstep}

.control
* Arm the runaway watch on osc_ghz alone. A stop on time would add a
* breakpoint and move every later time step of a clean run.
stop when v(osc_ghz) gt $&watch_high
stop when v(osc_ghz) lt $&watch_low
run

* Follow each excursion until it returns, or until it has stayed out for a
* whole window, after watch_from, without pulling back
let watch_state = 0
let watch_side = 0
let watch_level = 0
let watch_end = 0
let watch_time = time[length(time) - 1]
let watch_ghz = v(osc_ghz)[length(time) - 1]
let watch_outside = (watch_ghz gt watch_high) - (watch_ghz lt watch_low)
let watch_paused = (watch_outside ne 0) and (watch_time lt tstop - 1e-12)
while watch_paused
  delete all
  if watch_state eq 0
    let watch_side = watch_outside
  end
  if watch_outside ne watch_side
    let watch_state = 0
  else
    if watch_time lt watch_from
      let watch_state = 1
      let watch_end = watch_from
    else
      if watch_state eq 2
        if watch_side * (watch_ghz - watch_level) ge 0
          echo "runaway watch: stopped at $&watch_time s, osc_ghz $&watch_ghz GHz, $&watch_level GHz a window before"
          break
        end
      end
      let watch_state = 2
      let watch_level = watch_ghz
      let watch_end = watch_time + watch_window
      * Round the end as the stop command below reads it
      let watch_end = $&watch_end
    end
  end

  * Rearm, or wait for the window's end or a return into the band
  if watch_state eq 0
    stop when v(osc_ghz) gt $&watch_high
    stop when v(osc_ghz) lt $&watch_low
  else
    stop when time gt $&watch_end
    if watch_side gt 0
      stop when v(osc_ghz) le $&watch_high
    else
      stop when v(osc_ghz) ge $&watch_low
    end
  end
  resume

  * A finished run meets no stop condition, except at its last point
  let watch_time = time[length(time) - 1]
  let watch_ghz = v(osc_ghz)[length(time) - 1]
  let watch_outside = (watch_ghz gt watch_high) - (watch_ghz lt watch_low)
  if watch_state eq 0
    let watch_paused = watch_outside ne 0
  else
    let watch_paused = (watch_time gt watch_end) or (watch_outside ne watch_side)
  end
  let watch_paused = watch_paused and (watch_time lt tstop - 1e-12)
end
unlet watch_state watch_side watch_level watch_end watch_time watch_ghz watch_outside watch_paused

rusage all
set filetype=binary
write settle.raw
.endc
.end
