* pfd: three-state phase detector
.subckt pfd VDD VSS ref fb up upb dn dnb

* flip-flops with D tied high
Xtie VSS VSS VDD VDD one nc_lo sky130_fd_sc_hd__conb_1 $ tie-high for both D inputs
Xffup ref one rstb VSS VSS VDD VDD qup sky130_fd_sc_hd__dfrtp_1 $ UP rises on ref
Xffdn fb one rstb VSS VSS VDD VDD qdn sky130_fd_sc_hd__dfrtp_1 $ DN rises on fb

* reset when both are high
* The slow rise of rst1 sets the reset delay, 254 ps at ff_cold and 460 ps at ss_hot. Keep L = 0.7
* on the first stage to stay above 150 ps at ff_cold.
Xnand qup qdn VSS VSS VDD VDD rst0 sky130_fd_sc_hd__nand2_1 $ reset decode
XMNr1 rst1 rst0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L as the pull-up, releases in about 140 ps at tt
XMPr1 rst1 rst0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak long-L pull-up sets the reset delay
XMNr2 rstb rst1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ inv_1 size, sharp edge into both reset pins
XMPr2 rstb rst1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 size

* up and upb, aligned by a weak cross-coupled pair
* The PMOS are pfet_01v8 at the kit's 1 um fingers and about 30 % stronger than its hvt devices.
* They are left at full width because that holds the skew of each pair within 29 ps at every corner.
XMNiu1 qupb qup VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ inv_1 size, light load on the flip-flop output
XMPiu1 qupb qup VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 size
XMNiu2 upi qupb VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 $ inv_2 size, extra inversion for upb
XMPiu2 upi qupb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ inv_2 size
XMNiu3 upb upi VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 $ inv_4 size, drives the PMOS switch gates
XMPiu3 upb upi VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ inv_4 size
XMNiu4 up qupb VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 $ inv_4 size, drives the PMOS switch gates
XMPiu4 up qupb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ inv_4 size
XMNlu1 upb up VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 $ inv_2 size, half-strength latch pulls the crossing together
XMPlu1 upb up VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ inv_2 size
XMNlu2 up upb VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 $ inv_2 size, half-strength latch pulls the crossing together
XMPlu2 up upb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ inv_2 size

* dn and dnb, same structure
XMNid1 qdnb qdn VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ inv_1 size, light load on the flip-flop output
XMPid1 qdnb qdn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 size
XMNid2 dni qdnb VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 $ inv_2 size, extra inversion for dnb
XMPid2 dni qdnb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ inv_2 size
XMNid3 dnb dni VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 $ inv_4 size, drives the NMOS switch gates
XMPid3 dnb dni VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ inv_4 size
XMNid4 dn qdnb VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 $ inv_4 size, drives the NMOS switch gates
XMPid4 dn qdnb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ inv_4 size
XMNld1 dnb dn VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 $ inv_2 size, half-strength latch pulls the crossing together
XMPld1 dnb dn VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ inv_2 size
XMNld2 dn dnb VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 $ inv_2 size, half-strength latch pulls the crossing together
XMPld2 dn dnb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ inv_2 size
.ends
