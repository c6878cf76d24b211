* abalun: analog top of the PLL

* Dividers, phase buffers and monitor divider
.include "output_chain.sp"

.subckt abalun VDD VSS ref_clk clk_i clk_q clk_ib clk_qb div_clk mon_clk band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 m0 m1 m2 m3 cp_en cp_fast vsel0 vsel1 en lp ln

* Bias and ladder
xbias VDD VSS en nbias pbias iref_cp vlo vmid vhi vvar bias

* Detector, pump, forcing switches and filter
xpfd VDD VSS ref_clk div_clk up upb dn dnb pfd
xcp VDD VSS up upb dn dnb iref_cp trim0 trim1 trim2 trim3 trim4 cp_en cp_fast vctrl cp
xvforce VDD VSS vctrl vlo vmid vhi vsel0 vsel1 vforce
xfilter vctrl vtune VSS loop_filter

* Oscillator core on the coil ends lp and ln
xvco VDD VSS vtune band0 band1 band2 band3 lp ln pbias vvar vco

* Dividers and phase buffers, written once in output_chain.sp
xload VDD VSS lp ln half_p half_n ip in qp qn nbias tank_load
xphases VDD VSS ip in qp qn clk_i clk_q clk_ib clk_qb nbias phase_buffers

* Loop divider on clk_i
xmmd VDD VSS clk_i m0 m1 m2 m3 div_clk mmd

* Monitor divider on clk_q
xmonitor VDD VSS clk_q mon_clk monitor_divider

* Estimated wire loads between blocks
* Those of the output chain and the monitor's clock are in output_chain.sp.
cw_div_clk div_clk VSS 8f
cw_up up VSS 3f
cw_upb upb VSS 3f
cw_dn dn VSS 3f
cw_dnb dnb VSS 3f
cw_vctrl vctrl VSS 10f
cw_vtune vtune VSS 12f
cw_nbias nbias VSS 30f
cw_pbias pbias VSS 20f
cw_iref iref_cp VSS 10f
cw_vvar vvar VSS 10f
.ends
