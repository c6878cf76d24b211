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

* Loop divider on clk_i and monitor divider on clk_q at modulus 8
xmmd VDD VSS clk_i m0 m1 m2 m3 div_clk mmd
xmon VDD VSS clk_q VSS VSS VSS VDD mon_clk mmd

* Dummy TSPC input stages so that every phase carries one divider input
xdummy_ib0 VDD clk_ib VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gates as the clock pin of div23
xdummy_ib1 VDD clk_ib VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummy_ib2 VDD clk_ib VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_ib3 VDD clk_ib VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummy_ib4 VSS clk_ib VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_ib5 VSS clk_ib VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_ib6 VSS clk_ib VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_ib7 VSS clk_ib VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_qb0 VDD clk_qb VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gates as the clock pin of div23
xdummy_qb1 VDD clk_qb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummy_qb2 VDD clk_qb VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_qb3 VDD clk_qb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummy_qb4 VSS clk_qb VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_qb5 VSS clk_qb VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_qb6 VSS clk_qb VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_qb7 VSS clk_qb VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads between blocks
cw_lp lp VSS 15f
cw_ln ln VSS 15f
cw_half_p half_p VSS 8f
cw_half_n half_n VSS 8f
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
