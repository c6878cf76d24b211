* mmd: multi-modulus divider 4 to 15
.subckt mmd VDD VSS clk m0 m1 m2 m3 out

* modulus register
* It loads on the rising edge of mod1, one input cycle before the out edge
* that starts the cycle it sets and after the running cycle's last sample.
* A word that settles before the load, at least 3 input cycles after a rising
* edge of out, sets the cycle that begins at the next rising edge of out.
Xldbuf mod1 VSS VSS VDD VDD load sky130_fd_sc_hd__clkbuf_1 $ isolates mod1 from four clock pins
Xreg0 load m0 VSS VSS VDD VDD p0 sky130_fd_sc_hd__dfxtp_1 $ static, holds for up to 15 cycles
Xreg1 load m1 VSS VSS VDD VDD p1 sky130_fd_sc_hd__dfxtp_1 $ static, holds for up to 15 cycles
Xreg2 load m2 VSS VSS VDD VDD p2 sky130_fd_sc_hd__dfxtp_1 $ static, holds for up to 15 cycles
Xreg3 load m3 VSS VSS VDD VDD long sky130_fd_sc_hd__dfxtp_1 $ static, holds for up to 15 cycles

* divider chain
Xcell0 VDD VSS clk p0 mod1 clk1 mod0 div23
Xcell1 VDD VSS clk1 p1 modin1 clk2 mod1 div23
Xcell2 VDD VSS clk2g p2 VDD clk3 mod2 div23

* range extension for moduli 4 to 7
* The last cell's clock is held low while long is low. It stops in the
* state that follows its modout pulse, which is where a cycle of modulus 8
* or more begins, so a free-running last cell can't shorten the first such
* cycle after a run of short ones.
Xgate clk2 long VSS VSS VDD VDD clk2g sky130_fd_sc_hd__and2_1 $ minimum, clk2 runs at 400 MHz at most
Xext mod2 long VSS VSS VDD VDD modin1 sky130_fd_sc_hd__or2b_1 $ minimum, two input cycles to settle

* output driver
Xbuf mod0 VSS VSS VDD VDD out sky130_fd_sc_hd__buf_2 $ PFD clock pin, bridge and wire
.ends mmd
