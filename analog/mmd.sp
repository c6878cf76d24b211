* mmd: multi-modulus divider 4 to 15

* modulus register bit
* A TSPC flip-flop that loads on the falling edge of ck. A keeper holds qb
* while ck is high, which lasts up to 13 input cycles.
.subckt mmd_bit VDD VSS ck d q qb

* sample stage, open while ck is high
XM1 a1 d VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, d settles two cycles early
XM2 a1 ck a_t VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked device next to a1
XM3 a_t d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* evaluate stage
XM4 a2 ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, discharge has the long phase
XM5 a_u ck VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2-high stack, a2 rises while the output stage opens
XM6 a2 a1 a_u VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2-high stack, a2 rises while the output stage opens

* output stage
* Place the a2-gated device next to VDD. With the clocked device there, the
* inner node rose under a floating a2, coupled it up and kept qb from rising
* at ff_cold. The stage opens before a2 has risen, so qb rises by about
* 0.3 V at a load that keeps q high.
XM7 qb a2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, far stronger than the keeper
XM8 a_v a2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small for the bump, still beats the keeper at 2x its strength
XM9 qb ck a_v VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small for the bump, still beats the keeper at 2x its strength

* keeper and static output
XM10 q qb VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper gates and a div23 p input
XM11 q qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper gates and a div23 p input
XM12 qb q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the flop
XM13 qb q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the pfet stack must win at ff_cold
.ends mmd_bit

.subckt mmd VDD VSS clk m0 m1 m2 m3 out

* modulus register
* It loads on the rising edge of mod1, one input cycle before the out edge
* that starts the cycle it sets and after the running cycle's last sample.
* A word that settles before the load, at least 3 input cycles after a rising
* edge of out, sets the cycle that begins at the next rising edge of out.
* The cells sample p from 2.2 ns after the load on, so the bits' clock-to-q
* (0.25 to 0.55 ns) is far from critical.
XMC1 loadb mod1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four clock inputs, light on mod1
XMC2 loadb mod1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ four clock inputs, light on mod1
Xreg0 VDD VSS loadb m0 p0 p0b mmd_bit
Xreg1 VDD VSS loadb m1 p1 p1b mmd_bit
Xreg2 VDD VSS loadb m2 p2 p2b mmd_bit
Xreg3 VDD VSS loadb m3 long short mmd_bit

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

* modin1 = mod2 or short
XME1 ext_t short VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high stack, two input cycles to settle
XME2 modin1b mod2 ext_t VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high stack, two input cycles to settle
XME3 modin1b mod2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XME4 modin1b short VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XME5 modin1 modin1b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one NAND input in cell1
XME6 modin1 modin1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one NAND input in cell1

* output driver
XMO1 outb mod0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light on mod0
XMO2 outb mod0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light on mod0
XMO3 out outb VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PFD clock pin, bridge and wire
XMO4 out outb VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ PFD clock pin, bridge and wire
.ends mmd
