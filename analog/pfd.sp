* pfd: three-state phase detector
.subckt pfd VDD VSS ref fb up upb dn dnb

* flip-flops with D tied high
Xtie VSS VSS VDD VDD one nc_lo sky130_fd_sc_hd__conb_1 $ tie-high for both D inputs
Xffup ref one rstb VSS VSS VDD VDD qup sky130_fd_sc_hd__dfrtp_1 $ UP rises on ref
Xffdn fb one rstb VSS VSS VDD VDD qdn sky130_fd_sc_hd__dfrtp_1 $ DN rises on fb

* reset when both are high
Xnand qup qdn VSS VSS VDD VDD rst0 sky130_fd_sc_hd__nand2_1 $ reset decode
Xdly1 rst0 VSS VSS VDD VDD rst1 sky130_fd_sc_hd__clkdlybuf4s25_1 $ 190 ps at tt
Xdly2 rst1 VSS VSS VDD VDD rstb sky130_fd_sc_hd__clkdlybuf4s25_1 $ keeps >150 ps at ff_cold

* up and upb, aligned by a weak cross-coupled pair
Xiu1 qup VSS VSS VDD VDD qupb sky130_fd_sc_hd__inv_1 $ isolates the flip-flop output
Xiu2 qupb VSS VSS VDD VDD upi sky130_fd_sc_hd__inv_2 $ extra inversion for upb
Xiu3 upi VSS VSS VDD VDD upb sky130_fd_sc_hd__inv_4 $ drives the PMOS switch gates
Xiu4 qupb VSS VSS VDD VDD up sky130_fd_sc_hd__inv_4 $ drives the PMOS switch gates
Xlu1 up VSS VSS VDD VDD upb sky130_fd_sc_hd__inv_2 $ half-strength latch pulls the crossing together
Xlu2 upb VSS VSS VDD VDD up sky130_fd_sc_hd__inv_2 $ half-strength latch pulls the crossing together

* dn and dnb, same structure
Xid1 qdn VSS VSS VDD VDD qdnb sky130_fd_sc_hd__inv_1 $ isolates the flip-flop output
Xid2 qdnb VSS VSS VDD VDD dni sky130_fd_sc_hd__inv_2 $ extra inversion for dnb
Xid3 dni VSS VSS VDD VDD dnb sky130_fd_sc_hd__inv_4 $ drives the NMOS switch gates
Xid4 qdnb VSS VSS VDD VDD dn sky130_fd_sc_hd__inv_4 $ drives the NMOS switch gates
Xld1 dn VSS VSS VDD VDD dnb sky130_fd_sc_hd__inv_2 $ half-strength latch pulls the crossing together
Xld2 dnb VSS VSS VDD VDD dn sky130_fd_sc_hd__inv_2 $ half-strength latch pulls the crossing together
.ends
