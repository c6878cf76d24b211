* Output chain of the IP

* Tank load with both dividers and their wires
* The drawn dividers abut with div2's outputs facing quad's inputs, so half_p and
* half_n are wired inside their extracted cells and carry no estimate here. They
* are ports only so that the half-rate nets keep their names where it is used.
.subckt tank_load VDD VSS lp ln half_p half_n ip in qp qn nbias
xdiv2 VDD VSS lp ln half_p half_n nbias cml_div2
xquad VDD VSS half_p half_n ip in qp qn nbias cml_quad_div2
cw_lp lp VSS 15f $ coil ends to the oscillator core and the first divider
cw_ln ln VSS 15f $ coil ends to the oscillator core and the first divider
cw_ip ip VSS 10f $ quadrature divider to two phase buffers
cw_in in VSS 10f $ quadrature divider to two phase buffers
cw_qp qp VSS 10f $ quadrature divider to two phase buffers
cw_qn qn VSS 10f $ quadrature divider to two phase buffers
.ends tank_load

* Phase buffers with their equal loads and wires
* Every phase carries one divider input: the loop MMD on clk_i and the monitor
* divider on clk_q, which the parent level connects, and a dummy TSPC input stage
* here on clk_ib and clk_qb. The PHY's 100 fF on each phase is outside the IP.
.subckt phase_buffers VDD VSS ip in qp qn clk_i clk_q clk_ib clk_qb nbias
xbuf_i VDD VSS ip in clk_i nbias cml2cmos
xbuf_ib VDD VSS in ip clk_ib nbias cml2cmos
xbuf_q VDD VSS qp qn clk_q nbias cml2cmos
xbuf_qb VDD VSS qn qp clk_qb nbias cml2cmos
xdummy_ib_p VDD clk_ib VDD VDD sky130_fd_pr__pfet_01v8 W=3.68 L=0.15 nf=4 ad=0.5336 as=0.8004 pd=5.8 ps=8.7 $ the four PMOS clock gates of div23, 3.68 um in all
xdummy_ib_n VSS clk_ib VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=6.32 ps=9.48 $ the four NMOS clock gates of div23, 4 um in all
xdummy_qb_p VDD clk_qb VDD VDD sky130_fd_pr__pfet_01v8 W=3.68 L=0.15 nf=4 ad=0.5336 as=0.8004 pd=5.8 ps=8.7 $ the four PMOS clock gates of div23, 3.68 um in all
xdummy_qb_n VSS clk_qb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=6.32 ps=9.48 $ the four NMOS clock gates of div23, 4 um in all
cw_clk_i clk_i VSS 6f $ buffer to the PHY's pin
cw_clk_ib clk_ib VSS 6f $ buffer to the PHY's pin
cw_clk_q clk_q VSS 6f $ buffer to the PHY's pin
cw_clk_qb clk_qb VSS 6f $ buffer to the PHY's pin
.ends phase_buffers

* Monitor divider on clk_q, the loop divider's cell chain at modulus 8
* Every p input is low, so each cell divides by 2 and the chain needs neither
* the modulus register nor the range-extension gates.
.subckt monitor_divider VDD VSS clk out
xcell0 VDD VSS clk VSS mod1 clk1 mod0 div23
xcell1 VDD VSS clk1 VSS mod2 clk2 mod1 div23
xcell2 VDD VSS clk2 VSS VDD clk3 mod2 div23
xbuf mod0 VSS VSS VDD VDD out sky130_fd_sc_hd__clkbuf_1 $ drives the monitor counter's clock pin
cw_out out VSS 4f $ to the logic's monitor counter
.ends monitor_divider
