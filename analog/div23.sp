* div23: TSPC divide-by-2/3 cell
.subckt div23 VDD VSS clk p modin out modout

* swallow flop: out+ = !(out | modout & p)
* The clocked device sits next to a1 because charge left on the inner
* nodes of the stack pulled a1 up when modout fell in the high phase.
XMA1 a_t out VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-high stack
XMA2 a_u modout a_t VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-high stack
XMA3 a_u p a_t VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-high stack
XMA4 a1 clk a_u VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked pull-up, 3-high stack
XMA5 a1 out VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 1 has a full low phase
XMA6 a1 modout a_v VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 1 has a full low phase
XMA7 a_v p VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 1 has a full low phase
XMA8 a2 clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
XMA9 a2 a1 a_w VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate sets clock-to-out
XMA10 a_w clk VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate sets clock-to-out
XMA11 out a2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the next cell's clock
XMA12 out a2 a_x VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall edge of out
XMA13 a_x clk VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall edge of out

* hold out while clk is low, needed when the last cell is stopped
XMA14 outb out VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
XMA15 outb out VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
XMA16 out outb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the flop
XMA17 out outb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the flop

* end-of-cycle flop: modout+ = out & modin
XMM1 nd out VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static NAND, full cycle to settle
XMM2 nd modin VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static NAND, full cycle to settle
XMM3 nd out m_t VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ series pair
XMM4 m_t modin VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ series pair
XMM5 m_u nd VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2-high stack
XMM6 m1 clk m_u VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked pull-up, 2-high stack
XMM7 m1 nd VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 1 has a full low phase
XMM8 m2 clk VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
XMM9 m2 m1 m_w VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate sets clock-to-out
XMM10 m_w clk VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate sets clock-to-out
XMM11 modout m2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one gate pair and a kit input
XMM12 modout m2 m_x VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall edge of modout
XMM13 m_x clk VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall edge of modout

* hold modout while clk is low
XMM14 modoutb modout VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
XMM15 modoutb modout VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper sense
XMM16 modout modoutb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the flop
XMM17 modout modoutb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the flop
.ends div23
