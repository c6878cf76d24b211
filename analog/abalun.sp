* abalun: analog top of the PLL
.subckt abalun VDD VSS ref_clk clk_i clk_q clk_ib clk_qb div_clk mon_clk band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 m0 m1 m2 m3 cp_en vsel0 vsel1 en lp ln

* Bias and ladder
xbias VDD VSS en nbias pbias iref_cp vlo vmid vhi vvar bias

* Detector, pump, forcing switches and filter
xpfd VDD VSS ref_clk div_clk up upb dn dnb pfd
xcp VDD VSS up upb dn dnb iref_cp trim0 trim1 trim2 trim3 trim4 cp_en vctrl cp
xvforce VDD VSS vctrl vlo vmid vhi vsel0 vsel1 vforce
xfilter vctrl vtune VSS loop_filter

* Oscillator core on the coil ends lp and ln
xvco VDD VSS vtune band0 band1 band2 band3 lp ln pbias vvar vco

* Dividers to four phases
xdiv2 VDD VSS lp ln half_p half_n nbias cml_div2
xquad VDD VSS half_p half_n ip in qp qn nbias cml_quad_div2
xbuf_i VDD VSS ip in clk_i nbias cml2cmos
xbuf_ib VDD VSS in ip clk_ib nbias cml2cmos
xbuf_q VDD VSS qp qn clk_q nbias cml2cmos
xbuf_qb VDD VSS qn qp clk_qb nbias cml2cmos

* Loop divider on clk_i
xmmd VDD VSS clk_i m0 m1 m2 m3 div_clk mmd

* Monitor divider on clk_q, the loop divider's cell chain at modulus 8
* Every p input is low, so each cell divides by 2 and the chain needs neither
* the modulus register nor the range-extension gates.
xmon0 VDD VSS clk_q VSS mon_mod1 mon_clk1 mon_mod0 div23
xmon1 VDD VSS mon_clk1 VSS mon_mod2 mon_clk2 mon_mod1 div23
xmon2 VDD VSS mon_clk2 VSS VDD mon_clk3 mon_mod2 div23
xmon_buf mon_mod0 VSS VSS VDD VDD mon_clk sky130_fd_sc_hd__clkbuf_1 $ drives the monitor counter's clock pin

* Dummy TSPC input stages so that every phase carries one divider input
xdummy_ib_p VDD clk_ib VDD VDD sky130_fd_pr__pfet_01v8 W=3.68 L=0.15 nf=4 ad=0.5336 as=0.8004 pd=5.8 ps=8.7 $ the four PMOS clock gates of div23, 3.68 um in all
xdummy_ib_n VSS clk_ib VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=6.32 ps=9.48 $ the four NMOS clock gates of div23, 4 um in all
xdummy_qb_p VDD clk_qb VDD VDD sky130_fd_pr__pfet_01v8 W=3.68 L=0.15 nf=4 ad=0.5336 as=0.8004 pd=5.8 ps=8.7 $ the four PMOS clock gates of div23, 3.68 um in all
xdummy_qb_n VSS clk_qb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=6.32 ps=9.48 $ the four NMOS clock gates of div23, 4 um in all

* Estimated wire loads between blocks
* The drawn dividers abut with div2's outputs facing quad's inputs, so half_p and
* half_n are wired inside their extracted cells and carry no estimate here.
cw_lp lp VSS 15f
cw_ln ln VSS 15f
cw_ip ip VSS 10f
cw_in in VSS 10f
cw_qp qp VSS 10f
cw_qn qn VSS 10f
cw_clk_i clk_i VSS 6f
cw_clk_ib clk_ib VSS 6f
cw_clk_q clk_q VSS 6f
cw_clk_qb clk_qb VSS 6f
cw_div_clk div_clk VSS 8f
cw_mon_clk mon_clk VSS 4f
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
