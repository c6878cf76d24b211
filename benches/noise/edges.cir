* ABALUN output buffer and loop divider edges at 800 MHz
* A CML clock through its stage's load resistance drives one CML-to-CMOS
* buffer, which drives clk_i with its 100 fF phase load and the multi-modulus
* divider at modulus 8. edges_setting.inc gives the models, cells, the CML
* swing and the time step.
.include "edges_setting.inc"

* Supply and the CML clock, 485 ohm source like the quadrature divider's load
vdd_ip VDD 0 {vdd}
vcml_p source_p 0 sin({cml_mid} {cml_swing} 800e6 0 0 0)
vcml_n source_n 0 sin({cml_mid} {cml_swing} 800e6 0 0 180)
rcml_p source_p ip 485
rcml_n source_n in 485

* Buffer, phase load and divider with its pin load
xbuf VDD 0 ip in clk_i 0 cml2cmos
cload_i clk_i 0 100f
xmmd VDD 0 clk_i 0 0 0 VDD div_clk mmd
xdiv_pin div_clk 0 0 VDD VDD div_clk_buf sky130_fd_sc_hd__clkbuf_1

.options method=trap xmu=0.49 rshunt=1e10 vntol=1e-5 abstol=1e-9
.tran {tstep} {tstop} 0 {tstep}
.control
set filetype=binary
run
write edges.raw v(ip) v(in) v(clk_i) v(div_clk)
quit
.endc
.end
