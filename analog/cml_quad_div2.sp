* cml_quad_div2: CML quadrature divide-by-two
.subckt cml_quad_div2 VDD VSS inp inn ip in qp qn nbias

* Couple the first divider into the clock pairs
XCCP inp ckp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 206 fF, 0.69 of the swing reaches the gate
XCCN inn ckn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ matches XCCP

* Bias the clock gates at 0.65 VDD
XRBP ckp vcm VSS sky130_fd_pr__res_high_po_0p35 L=20 $ 21 kOhm, 37 MHz high-pass
XRBN ckn vcm VSS sky130_fd_pr__res_high_po_0p35 L=20 $ matches XRBP
XRDT VDD vcm VSS sky130_fd_pr__res_high_po_0p35 L=31.5 $ divider top, 20 uA
XRDB vcm VSS VSS sky130_fd_pr__res_high_po_0p35 L=58.5 $ divider bottom

* Master latch giving I, transparent while ckp is high
XRM1 VDD ip VSS sky130_fd_pr__res_high_po_2p85 L=3 $ 485 Ohm, 0.5 V swing
XRM2 VDD in VSS sky130_fd_pr__res_high_po_2p85 L=3 $ matches XRM1
XMMD1 in qn sm1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.9 as=2.9 pd=20.36 ps=20.36 $ low Vgs keeps the tail saturated
XMMD2 ip qp sm1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.9 as=2.9 pd=20.36 ps=20.36 $ matches XMMD1
XMML1 ip in sm2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.9 as=2.9 pd=20.36 ps=20.36 $ regenerative pair
XMML2 in ip sm2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.9 as=2.9 pd=20.36 ps=20.36 $ matches XMML1
XMMC1 sm1 ckp tm VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=5.22 as=5.22 pd=36.33 ps=36.33 $ steers 1 mA from a 0.3 V p-p clock
XMMC2 sm2 ckn tm VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=5.22 as=5.22 pd=36.33 ps=36.33 $ matches XMMC1
XMMT tm nbias VSS VSS sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=9 ad=7.25 as=7.25 pd=50.32 ps=50.32 $ 45 units give 1 mA with 5 um fingers

* Slave latch giving Q, transparent while ckn is high
XRS1 VDD qp VSS sky130_fd_pr__res_high_po_2p85 L=3 $ 485 Ohm, 0.5 V swing
XRS2 VDD qn VSS sky130_fd_pr__res_high_po_2p85 L=3 $ matches XRS1
XMSD1 qn ip ss1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.9 as=2.9 pd=20.36 ps=20.36 $ low Vgs keeps the tail saturated
XMSD2 qp in ss1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.9 as=2.9 pd=20.36 ps=20.36 $ matches XMSD1
XMSL1 qp qn ss2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.9 as=2.9 pd=20.36 ps=20.36 $ regenerative pair
XMSL2 qn qp ss2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.9 as=2.9 pd=20.36 ps=20.36 $ matches XMSL1
XMSC1 ss1 ckn ts VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=5.22 as=5.22 pd=36.33 ps=36.33 $ steers 1 mA from a 0.3 V p-p clock
XMSC2 ss2 ckp ts VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=5.22 as=5.22 pd=36.33 ps=36.33 $ matches XMSC1
XMST ts nbias VSS VSS sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=9 ad=7.25 as=7.25 pd=50.32 ps=50.32 $ 45 units give 1 mA with 5 um fingers
.ends cml_quad_div2
