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
cw_lp lp 0 15f
cw_ln ln 0 15f

* Both dividers as the IP wires them
xdiv2 VDD 0 lp ln half_p half_n nbias cml_div2
xquad VDD 0 half_p half_n ip in qp qn nbias cml_quad_div2
cw_ip ip 0 10f
cw_in in 0 10f
cw_qp qp 0 10f
cw_qn qn 0 10f

* Phase buffers
xbuf_i VDD 0 ip in clk_i nbias cml2cmos
xbuf_ib VDD 0 in ip clk_ib nbias cml2cmos
xbuf_q VDD 0 qp qn clk_q nbias cml2cmos
xbuf_qb VDD 0 qn qp clk_qb nbias cml2cmos
cw_clk_i clk_i 0 6f
cw_clk_ib clk_ib 0 6f
cw_clk_q clk_q 0 6f
cw_clk_qb clk_qb 0 6f

* First cells of the loop and monitor dividers, at divide-by-2
xmmd_cell0 VDD 0 clk_i 0 0 mmd_clk1 mmd_mod0 div23
xmon_cell0 VDD 0 clk_q 0 0 mon_clk1 mon_mod0 div23

* Dummy TSPC input stages
xdummy_ib_p VDD clk_ib VDD VDD sky130_fd_pr__pfet_01v8 W=3.68 L=0.15 nf=4 ad=0.5336 as=0.8004 pd=5.8 ps=8.7
xdummy_ib_n 0 clk_ib 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=6.32 ps=9.48
xdummy_qb_p VDD clk_qb VDD VDD sky130_fd_pr__pfet_01v8 W=3.68 L=0.15 nf=4 ad=0.5336 as=0.8004 pd=5.8 ps=8.7
xdummy_qb_n 0 clk_qb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=6.32 ps=9.48

* Tip both dividers out of their balanced operating point
ikick_half half_n half_p pulse(0 100u 0.1n 20p 20p 0.2n 1)
ikick_quad in ip pulse(0 100u 0.1n 20p 20p 0.2n 1)

.end
