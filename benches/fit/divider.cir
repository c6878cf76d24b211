* Loop divider at moduli 4, 8 and 12 and the monitor divider, each behind its own buffer
* divider.inc is written for each run: models, cells, the clock period and the control lines.
.include "divider.inc"

vdd VDD 0 {vdd}

* CML phases, 0.5 V below VDD through the latch's 485 ohm load, Q a quarter period late
vip ip_source 0 pulse({vdd-0.5} {vdd} 0 100p 100p {period/2-100e-12} {period})
vin in_source 0 pulse({vdd} {vdd-0.5} 0 100p 100p {period/2-100e-12} {period})
vqp qp_source 0 pulse({vdd-0.5} {vdd} {period/4} 100p 100p {period/2-100e-12} {period})
vqn qn_source 0 pulse({vdd} {vdd-0.5} {period/4} 100p 100p {period/2-100e-12} {period})
rip ip_source ip 485
rin in_source in 485
rqp qp_source qp 485
rqn qn_source qn 485
cw_ip ip 0 10f
cw_in in 0 10f
cw_qp qp 0 10f
cw_qn qn 0 10f

* Loop divider at modulus 4
xbuf4 VDD 0 ip in clk_i4 0 cml2cmos
cw_clk_i4 clk_i4 0 6f
xmmd4 VDD 0 clk_i4 0 0 VDD 0 div_clk4 mmd
cw_div_clk4 div_clk4 0 8f
xpin4 div_clk4 VDD VDD 0 0 VDD VDD q4 sky130_fd_sc_hd__dfrtp_1

* Loop divider at modulus 8
xbuf8 VDD 0 ip in clk_i8 0 cml2cmos
cw_clk_i8 clk_i8 0 6f
xmmd8 VDD 0 clk_i8 0 0 0 VDD div_clk8 mmd
cw_div_clk8 div_clk8 0 8f
xpin8 div_clk8 VDD VDD 0 0 VDD VDD q8 sky130_fd_sc_hd__dfrtp_1

* Loop divider at modulus 12
xbuf12 VDD 0 ip in clk_i12 0 cml2cmos
cw_clk_i12 clk_i12 0 6f
xmmd12 VDD 0 clk_i12 0 0 VDD VDD div_clk12 mmd
cw_div_clk12 div_clk12 0 8f
xpin12 div_clk12 VDD VDD 0 0 VDD VDD q12 sky130_fd_sc_hd__dfrtp_1

* Monitor divider on clk_q, as in the IP
xbuf_q VDD 0 qp qn clk_q 0 cml2cmos
cw_clk_q clk_q 0 6f
xmon0 VDD 0 clk_q 0 mon_mod1 mon_clk1 mon_mod0 div23
xmon1 VDD 0 mon_clk1 0 mon_mod2 mon_clk2 mon_mod1 div23
xmon2 VDD 0 mon_clk2 0 VDD mon_clk3 mon_mod2 div23
xmon_buf mon_mod0 0 0 VDD VDD mon_clk sky130_fd_sc_hd__clkbuf_1
cw_mon_clk mon_clk 0 4f
xpin_mon mon_clk VDD VDD 0 0 VDD VDD q_mon sky130_fd_sc_hd__dfrtp_1

.end
