* ABALUN edge noise of the buffer or the divider at one instant of an edge
* The CML inputs are set to their values at the instant, and the switching
* output is held at its value there. The noise current into the holding source
* and its DC current give the edge's jitter. edge_point_setting.inc gives the
* models, cells, the CML input values, the holding source vhold and, for the
* divider, the source that sets clk_i.
.include "edge_point_setting.inc"

* Same circuit as the edge transient
vdd_ip VDD 0 {vdd}
vcml_p source_p 0 {cml_p}
vcml_n source_n 0 {cml_n}
rcml_p source_p ip 485
rcml_n source_n in 485
xbuf VDD 0 ip in clk_i 0 cml2cmos
cload_i clk_i 0 100f
xmmd VDD 0 clk_i 0 0 0 VDD div_clk mmd
xdiv_pin div_clk 0 0 VDD VDD div_clk_buf sky130_fd_sc_hd__clkbuf_1
hsense sense 0 vhold 1

* KLU gives wrong .noise results, so the default solver stays.
.options rshunt=1e10 vntol=1e-5 abstol=1e-12
.control
op
wrdata edge_current.txt vhold#branch
noise v(sense) vhold dec 10 1e6 1e11
setplot noise1
wrdata edge_noise.txt onoise_spectrum
quit
.endc
.end
