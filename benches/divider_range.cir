* CML dividers driven from the tank and loaded as in the IP
* divider_range.inc is written for each run: models, cells, the tank's tuning,
* drive and common mode, and the control lines of the sweep.
.include "divider_range.inc"
.options method=trap

vdd VDD 0 {vdd}

* Bias block, with a pump-like diode on iref_cp
xbias VDD 0 VDD nbias pbias iref_cp vlo vmid vhi vvar bias
xiref iref_cp iref_cp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_nbias nbias 0 30f

* Tank at the input frequency
* The sine current stands for the oscillator pair's fundamental. The coil's loss
* is the tank's parallel resistance, and so the source impedance that the divider sees.
itank ln lp dc 0 ac 1 sin(0 {drive} {frequency})
xcoil lp ln 0 coil
ctank lp ln {tank_c}
rcm_p lp tank_cm 20k
rcm_n ln tank_cm 20k
vcm tank_cm 0 {tank_common}

* Both dividers and the four phase buffers as the IP wires them, with its wire loads
.include "../analog/output_chain.sp"
xload VDD 0 lp ln half_p half_n ip in qp qn nbias tank_load
xphases VDD 0 ip in qp qn clk_i clk_q clk_ib clk_qb nbias phase_buffers

* First cells of the loop and monitor dividers, at divide-by-2
* The rest of each divider is clocked by its first cell's output, so it loads no phase.
xmmd_cell0 VDD 0 clk_i 0 0 mmd_clk1 mmd_mod0 div23
xmon_cell0 VDD 0 clk_q 0 0 mon_clk1 mon_mod0 div23

* Tip both dividers out of their balanced operating point
ikick_half half_n half_p pulse(0 100u 0.1n 20p 20p 0.2n 1)
ikick_quad in ip pulse(0 100u 0.1n 20p 20p 0.2n 1)

.end
