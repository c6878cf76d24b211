* ABALUN quadrature outputs from the oscillator to the four clock buffers
* quadrature.inc is written for each run: models, cells, the band, the held
* tuning level, the time step and the saved vectors.
.include "quadrature.inc"
.options method=trap

* Band code bits
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}

* Supply of the IP
vip VDD 0 {vdd}

* Bias block, with a pump-like diode on iref_cp
xbias VDD 0 VDD nbias pbias iref_cp vlo vmid vhi vvar bias
xiref iref_cp iref_cp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold vctrl through a pump-like source impedance, into the loop filter
* The filter starts at the held level so that only the varactors' start-up charge moves it.
vhold hold 0 {vlevel}
rhold hold vctrl 1Meg
xfilter vctrl vtune 0 loop_filter
.ic v(vctrl)={vlevel} v(xfilter.zero)={vlevel} v(vtune)={vlevel}

* Band code
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}

* Oscillator on the coil ends lp and ln
xvco VDD 0 vtune band0 band1 band2 band3 lp ln pbias vvar vco
xcoil lp ln 0 coil

* Start the tank with a short current kick
ikick lp ln pulse(0 200u 0.2n 50p 50p 0.3n 1)

* Dividers to four phases, as in analog/abalun.sp
.include "../analog/output_chain.sp"
xload VDD 0 lp ln half_p half_n ip in qp qn nbias tank_load
xphases VDD 0 ip in qp qn clk_i clk_q clk_ib clk_qb nbias phase_buffers

* Loop divider on clk_i at modulus 8
xmmd VDD 0 clk_i 0 0 0 VDD div_clk mmd
xdiv_pin div_clk 0 0 VDD VDD div_clk_buf sky130_fd_sc_hd__clkbuf_1

* Monitor divider on clk_q, as in the IP
xmonitor VDD 0 clk_q mon_clk monitor_divider
xmon_pin mon_clk 0 0 VDD VDD mon_clk_pin sky130_fd_sc_hd__clkbuf_1

* Wire loads of the IP outside its output chain
cw_div_clk div_clk 0 8f
cw_vctrl vctrl 0 10f
cw_vtune vtune 0 12f
cw_nbias nbias 0 30f
cw_pbias pbias 0 20f
cw_iref iref_cp 0 10f
cw_vvar vvar 0 10f

* Phase loads of the PHY
cload_i clk_i 0 100f
cload_ib clk_ib 0 100f
cload_q clk_q 0 100f
cload_qb clk_qb 0 100f

.end
