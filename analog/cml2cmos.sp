* cml2cmos: CML to CMOS clock buffer
.subckt cml2cmos VDD VSS inp inn out nbias

* Couple both phases in
XCA inp a sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ 76 fF, 3x the inverter gate
XCB inn b sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ matches XCA

* Self-bias each input inverter at its own threshold
XRA a ya VSS sky130_fd_pr__res_high_po_0p35 L=60 $ 61 kOhm, cancels the trip offset
XRB b yb VSS sky130_fd_pr__res_high_po_0p35 L=60 $ matches XRA
XMNA ya a VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast ya edges for 0.8 ps delay sigma
XMPA ya a VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ trip near VDD/2
XMNB yb b VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMNA
XMPB yb b VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XMPA

* Restore rail-to-rail levels
XMNZA za ya VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the driver and the latch
XMPZA za ya VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P/N 2 like the input stage
XMNZB zb yb VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMNZA
XMPZB zb yb VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMPZA

* Tie the two paths into complementary edges
XMNXA zb za VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one third of XMNZA
XMPXA zb za VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one third of XMPZA
XMNXB za zb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMNXA
XMPXB za zb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMPXA

* Drive the load through two stages
* An even count after the latch cancels the N/P skew of the corners, and
* the dummy stage on zb keeps both latch nodes equally loaded.
XMNW w za VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out 3 into XMNO
XMPW w za VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fan-out 3 into XMPO
XMND wd zb VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy of XMNW
XMPD wd zb VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy of XMPW
XMNO out w VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 110 fF load
XMPO out w VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ sized for 50 % duty
.ends cml2cmos
