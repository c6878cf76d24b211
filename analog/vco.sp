* vco: complementary cross-coupled LC oscillator core
.subckt vco VDD VSS vtune band0 band1 band2 band3 outp outn pbias vvar

* Tail and cross-coupled pairs
XMT tail pbias VDD VDD sky130_fd_pr__pfet_01v8 W=600 L=0.5 nf=60 ad=88.45 as=88.45 pd=627.7 ps=627.7 $ 300 units, 5 mA at 0.5 V headroom
XMP1 outp outn tail VDD sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=40 ad=59.45 as=59.45 pd=421.9 ps=421.9 $ low Vsg keeps the tail saturated
XMP2 outn outp tail VDD sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=40 ad=59.45 as=59.45 pd=421.9 ps=421.9 $ matches XMP1
XMN1 outp outn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=180 L=0.15 nf=36 ad=26.82 as=26.82 pd=195.7 ps=195.7 $ low Vt, the standard pair left the tail 30 mV and too little gm to start at ss, 1.71 V, -40 C
XMN2 outn outp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=180 L=0.15 nf=36 ad=26.82 as=26.82 pd=195.7 ps=195.7 $ matches XMN1

* Fixed tank capacitance
XCF outp outn sky130_fd_pr__cap_mim_m3_1 W=24.3 L=24.3 $ 1.20 pF, places the top band

* Varactors, gates AC-coupled and biased from vvar, channel and p-well on vtune
XCCP outp gp sky130_fd_pr__cap_mim_m3_1 W=38.2 L=38.2 $ 2.9 pF, passes over 2/3 of the swing
XRVP gp vvar VSS sky130_fd_pr__res_high_po_1p41 L=2.3 $ 0.8 kOhm, gates settle 16 ns after start-up at ss_hot, adds about 10 % tank loss
XMVP vtune gp vtune vtune sky130_fd_pr__nfet_01v8 W=172 L=0.5 nf=32 ad=25.72 as=25.72 pd=186.9 ps=186.9 $ inversion step sets Kvco
XCCN outn gn sky130_fd_pr__cap_mim_m3_1 W=38.2 L=38.2 $ matches XCCP
XRVN gn vvar VSS sky130_fd_pr__res_high_po_1p41 L=2.3 $ matches XRVP
XMVN vtune gn vtune vtune sky130_fd_pr__nfet_01v8 W=172 L=0.5 nf=32 ad=25.72 as=25.72 pd=186.9 ps=186.9 $ matches XMVP

* Bit 0: 1 unit capacitor a side
XCB0P0 outp bank0p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB0N0 outn bank0n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XMS0 bank0p band0 bank0n VSS sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ switch, 30 um a unit
XMD0 bank0p band0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the switch when on
XRU0 bank0p VDD VSS sky130_fd_pr__res_high_po_0p35 L=20 $ 19 kOhm, with XRD0 holds the off nodes at VDD/2; 90 kOhm left a 150 ppm drift after start-up
XRD0 bank0p VSS VSS sky130_fd_pr__res_high_po_0p35 L=20 $ keeps the off switch within 1.8 V
XRS0 bank0p bank0n VSS sky130_fd_pr__res_high_po_0p35 L=10 $ ties the off nodes together

* Bit 1: 2 unit capacitors a side
XCB1P0 outp bank1p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB1N0 outn bank1n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB1P1 outp bank1p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB1N1 outn bank1n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XMS1 bank1p band1 bank1n VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ switch, 30 um a unit
XMD1 bank1p band1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the switch when on
XRU1 bank1p VDD VSS sky130_fd_pr__res_high_po_0p35 L=20 $ 19 kOhm, with XRD1 holds the off nodes at VDD/2; 90 kOhm left a 150 ppm drift after start-up
XRD1 bank1p VSS VSS sky130_fd_pr__res_high_po_0p35 L=20 $ keeps the off switch within 1.8 V
XRS1 bank1p bank1n VSS sky130_fd_pr__res_high_po_0p35 L=10 $ ties the off nodes together

* Bit 2: 4 unit capacitors a side
XCB2P0 outp bank2p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB2N0 outn bank2n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB2P1 outp bank2p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB2N1 outn bank2n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB2P2 outp bank2p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB2N2 outn bank2n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB2P3 outp bank2p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB2N3 outn bank2n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XMS2 bank2p band2 bank2n VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=12 ad=18.85 as=18.85 pd=133.8 ps=133.8 $ switch, 30 um a unit
XMD2 bank2p band2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the switch when on
XRU2 bank2p VDD VSS sky130_fd_pr__res_high_po_0p35 L=20 $ 19 kOhm, with XRD2 holds the off nodes at VDD/2; 90 kOhm left a 150 ppm drift after start-up
XRD2 bank2p VSS VSS sky130_fd_pr__res_high_po_0p35 L=20 $ keeps the off switch within 1.8 V
XRS2 bank2p bank2n VSS sky130_fd_pr__res_high_po_0p35 L=10 $ ties the off nodes together

* Bit 3: 8 unit capacitors a side
XCB3P0 outp bank3p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3N0 outn bank3n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3P1 outp bank3p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3N1 outn bank3n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3P2 outp bank3p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3N2 outn bank3n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3P3 outp bank3p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3N3 outn bank3n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3P4 outp bank3p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3N4 outn bank3n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3P5 outp bank3p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3N5 outn bank3n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3P6 outp bank3p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3N6 outn bank3n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3P7 outp bank3p sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XCB3N7 outn bank3n sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 $ unit, 126 fF
XMS3 bank3p band3 bank3n VSS sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=24 ad=36.25 as=36.25 pd=257.2 ps=257.2 $ switch, 30 um a unit
XMD3 bank3p band3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the switch when on
XRU3 bank3p VDD VSS sky130_fd_pr__res_high_po_0p35 L=20 $ 19 kOhm, with XRD3 holds the off nodes at VDD/2; 90 kOhm left a 150 ppm drift after start-up
XRD3 bank3p VSS VSS sky130_fd_pr__res_high_po_0p35 L=20 $ keeps the off switch within 1.8 V
XRS3 bank3p bank3n VSS sky130_fd_pr__res_high_po_0p35 L=10 $ ties the off nodes together

.ends vco
