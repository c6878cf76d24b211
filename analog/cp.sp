* cp: current-steering charge pump with bleed
.subckt cp VDD VSS up upb dn dnb iref trim0 trim1 trim2 trim3 trim4 en fast vctrl

* take the reference current from the bias block
XMref ra iref VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four units of 4.7 uA
XMrefc iref pcas ra VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, sets the same Vsd as the UP cells

* make a plain NMOS bias for the cascode generators and the buffer
XMps nsimp ireff VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMns nsimp nsimp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit

* bias the PMOS cascodes
XMpcs pcas nsimp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
XMpcb pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, leaves ~0.2 V on the mirrors

* bias the NMOS cascodes
XMncs ncas ireff VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMncb ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, leaves ~0.2 V on the mirrors

* feed the DN reference from a copy of the UP cell, so DN tracks UP
XMnfm nfa ireff VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four units, as the UP cells
XMnfc nbias pcas nfa VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, as the UP cells
XMnrc nbias ncas nra VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide-swing cascode, as the DN cells
XMnrm nra nbias VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units, as the DN cells

* feed 3 units into 10 DN-sized fingers, so each bleed finger carries 0.3 unit
XMlfm lfa ireff VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=1 nf=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ three units, as the UP cells
XMlfc nbleed pcas lfa VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, as the UP cells
XMlrc nbleed ncas lra VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=10 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ ten fingers, as the DN cascodes
XMlrm lra nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8 $ ten fingers as the bleed's, long and narrow for strong inversion

* low-pass the mirror gate lines, bypassed while fast
* The output cells and the reference copies take their gates from the filtered lines. With the
* bypass closed, a line settles within 0.1 mV in about 4 us after a trim step at ss_hot.
Xfi fast VSS VSS VDD VDD fastb sky130_fd_sc_hd__inv_1 $ bypass gate for the PMOS lines
XRirefa iref irefr VSS sky130_fd_pr__res_high_po_0p35 l=899 $ 1 MOhm, half the line's resistor
XRirefb irefr ireff VSS sky130_fd_pr__res_high_po_0p35 l=899 $ 1 MOhm, 2 MOhm in all
XCiref0 ireff VDD sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XCiref1 ireff VDD sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XCiref2 ireff VDD sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XCiref3 ireff VDD sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XMfniref iref fast ireff VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass while fast
XMfpiref iref fastb ireff VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass while fast, with XMfn a transmission gate for every line level
XRnbiasa nbias nbiasr VSS sky130_fd_pr__res_high_po_0p35 l=899 $ 1 MOhm, half the line's resistor
XRnbiasb nbiasr nbiasf VSS sky130_fd_pr__res_high_po_0p35 l=899 $ 1 MOhm, 2 MOhm in all
XCnbias0 nbiasf VSS sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XCnbias1 nbiasf VSS sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XCnbias2 nbiasf VSS sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XCnbias3 nbiasf VSS sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XMfnnbias nbias fast nbiasf VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass while fast
XMfpnbias nbias fastb nbiasf VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass while fast, with XMfn a transmission gate for every line level
XRnbleeda nbleed nbleedr VSS sky130_fd_pr__res_high_po_0p35 l=899 $ 1 MOhm, half the line's resistor
XRnbleedb nbleedr nbleedf VSS sky130_fd_pr__res_high_po_0p35 l=899 $ 1 MOhm, 2 MOhm in all
XCnbleed0 nbleedf VSS sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XCnbleed1 nbleedf VSS sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XCnbleed2 nbleedf VSS sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XCnbleed3 nbleedf VSS sky130_fd_pr__cap_mim_m3_1 w=78.5 l=78.5 $ 12.5 pF plate, four give a 1.6 kHz corner
XMfnnbleed nbleed fast nbleedf VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass while fast
XMfpnbleed nbleed fastb nbleedf VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass while fast, with XMfn a transmission gate for every line level
XRpcasa pcas pcasr VSS sky130_fd_pr__res_high_po_0p35 l=45 $ 50 kOhm, half the line's resistor
XRpcasb pcasr pcasf VSS sky130_fd_pr__res_high_po_0p35 l=45 $ 50 kOhm, 100 kOhm in all; the off bits' switches leak about 0.1 uA into the line at ff and 125 C
XCpcas0 pcasf VDD sky130_fd_pr__cap_mim_m3_1 w=70.2 l=70.2 $ 10 pF, 160 kHz corner; a cascode gate adds little noise
XMfnpcas pcas fast pcasf VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass while fast
XMfppcas pcas fastb pcasf VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass while fast, with XMfn a transmission gate for every line level
XRncasa ncas ncasr VSS sky130_fd_pr__res_high_po_0p35 l=45 $ 50 kOhm, half the line's resistor
XRncasb ncasr ncasf VSS sky130_fd_pr__res_high_po_0p35 l=45 $ 50 kOhm, 100 kOhm in all; the off bits' switches leak about 0.1 uA into the line at ff and 125 C
XCncas0 ncasf VSS sky130_fd_pr__cap_mim_m3_1 w=70.2 l=70.2 $ 10 pF, 160 kHz corner; a cascode gate adds little noise
XMfnncas ncas fast ncasf VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass while fast
XMfpncas ncas fastb ncasf VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass while fast, with XMfn a transmission gate for every line level

* decode the trim bits for the cascode gates
* The cells follow the trim alone, so the mirrors never stop and en never kicks the reference line.
Xg0 trim0 VSS VSS VDD VDD offb0 sky130_fd_sc_hd__inv_1 $ low when bit 0 is on
Xi0 offb0 VSS VSS VDD VDD on0 sky130_fd_sc_hd__inv_1 $ high when bit 0 is on
Xg1 trim1 VSS VSS VDD VDD offb1 sky130_fd_sc_hd__inv_1 $ low when bit 1 is on
Xi1 offb1 VSS VSS VDD VDD on1 sky130_fd_sc_hd__inv_1 $ high when bit 1 is on
Xg2 trim2 VSS VSS VDD VDD offb2 sky130_fd_sc_hd__inv_1 $ low when bit 2 is on
Xi2 offb2 VSS VSS VDD VDD on2 sky130_fd_sc_hd__inv_1 $ high when bit 2 is on
Xg3 trim3 VSS VSS VDD VDD offb3 sky130_fd_sc_hd__inv_1 $ low when bit 3 is on
Xi3 offb3 VSS VSS VDD VDD on3 sky130_fd_sc_hd__inv_1 $ high when bit 3 is on
Xg4 trim4 VSS VSS VDD VDD offb4 sky130_fd_sc_hd__inv_1 $ low when bit 4 is on
Xi4 offb4 VSS VSS VDD VDD on4 sky130_fd_sc_hd__inv_1 $ high when bit 4 is on

* switch bit 0 (1 unit) on its cascode gates
XMpcn0 pcasf on0 pc0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpcp0 pcasf offb0 pc0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpco0 pc0 on0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMncn0 ncasf on0 nc0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMncp0 ncasf offb0 nc0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMnco0 nc0 offb0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMum0 ua0 ireff VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ UP source, 1x unit
XMuc0 xu pc0 ua0 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ UP cascode
XMdm0 da0 nbiasf VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DN sink, 1x unit
XMdc0 xd nc0 da0 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DN cascode
XMbm0 ba0 nbleedf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bleed, 1x 0.3 unit, strong inversion
XMbc0 xb nc0 ba0 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed cascode

* switch bit 1 (2 units) on its cascode gates
XMpcn1 pcasf on1 pc1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpcp1 pcasf offb1 pc1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpco1 pc1 on1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMncn1 ncasf on1 nc1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMncp1 ncasf offb1 nc1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMnco1 nc1 offb1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMum1 ua1 ireff VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ UP source, 2x unit
XMuc1 xu pc1 ua1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ UP cascode
XMdm1 da1 nbiasf VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ DN sink, 2x unit
XMdc1 xd nc1 da1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ DN cascode
XMbm1 ba1 nbleedf VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ bleed, 2x 0.3 unit, strong inversion
XMbc1 xb nc1 ba1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bleed cascode

* switch bit 2 (4 units) on its cascode gates
XMpcn2 pcasf on2 pc2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpcp2 pcasf offb2 pc2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpco2 pc2 on2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMncn2 ncasf on2 nc2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMncp2 ncasf offb2 nc2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMnco2 nc2 offb2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMum2 ua2 ireff VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ UP source, 4x unit
XMuc2 xu pc2 ua2 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ UP cascode
XMdm2 da2 nbiasf VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ DN sink, 4x unit
XMdc2 xd nc2 da2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ DN cascode
XMbm2 ba2 nbleedf VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ bleed, 4x 0.3 unit, strong inversion
XMbc2 xb nc2 ba2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bleed cascode

* switch bit 3 (8 units) on its cascode gates
XMpcn3 pcasf on3 pc3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpcp3 pcasf offb3 pc3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpco3 pc3 on3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMncn3 ncasf on3 nc3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMncp3 ncasf offb3 nc3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMnco3 nc3 offb3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMum3 ua3 ireff VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ UP source, 8x unit
XMuc3 xu pc3 ua3 VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ UP cascode
XMdm3 da3 nbiasf VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ DN sink, 8x unit
XMdc3 xd nc3 da3 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ DN cascode
XMbm3 ba3 nbleedf VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=8 ad=2.32 as=2.32 pd=20.6 ps=20.6 $ bleed, 8x 0.3 unit, strong inversion
XMbc3 xb nc3 ba3 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ bleed cascode

* switch bit 4 (16 units) on its cascode gates
XMpcn4 pcasf on4 pc4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpcp4 pcasf offb4 pc4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpco4 pc4 on4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMncn4 ncasf on4 nc4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMncp4 ncasf offb4 nc4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMnco4 nc4 offb4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMum4 ua4 ireff VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=1 nf=16 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ UP source, 16x unit
XMuc4 xu pc4 ua4 VDD sky130_fd_pr__pfet_01v8 W=128 L=0.5 nf=16 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ UP cascode
XMdm4 da4 nbiasf VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=16 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ DN sink, 16x unit
XMdc4 xd nc4 da4 VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=16 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ DN cascode
XMbm4 ba4 nbleedf VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=16 ad=4.64 as=4.64 pd=41.3 ps=41.3 $ bleed, 16x 0.3 unit, strong inversion
XMbc4 xb nc4 ba4 VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=16 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ bleed cascode

* steer UP and DN between vctrl and the dummy node
* A series switch on en between the cells and each steering pair, and a path into the dummy
* while disabled, keep the cells' current flowing whatever the detector does.
Xeb en VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1 $ enable inverted for the enable switches
XMsue xus enb xu VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ on while enabled, twice XMsu
XMsu vctrl upb xus VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ UP into vctrl
XMsud vdum up xus VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ UP into the dummy, matches XMsu
XMsuo vdum en xu VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ UP into the dummy while disabled
XMsde xds en xd VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ on while enabled, twice XMsd
XMsd vctrl dn xds VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DN from vctrl
XMsdd vdum dnb xds VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DN from the dummy, matches XMsd
XMsdo vdum enb xd VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DN from the dummy while disabled

* steer the bleed into vctrl while enabled, into the dummy otherwise
XMsb vctrl en xb VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed from vctrl, as XMsd
XMsbd vdum enb xb VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed from the dummy, matches XMsb

* hold vdum at vctrl with a unity-gain buffer
* A standard NMOS pair leaves its tail in triode below vctrl of about 0.7 V when cold, so a
* PMOS pair folded into the same loads takes over there. The output is class A with a sink of
* twice the top trim, because a missing reference edge holds DN on and leaves the whole UP
* current in the dummy for as long as the edges stay away.
XMbt btail nsimp VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two-unit tail
XMb1 b1 vdum btail VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ carries the upper range
XMb2 b2 vctrl btail VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ carries the upper range
XMpt ptail iref VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two-unit tail off the pump reference
XMp1 q1 vdum ptail VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ low Vt, so it still conducts above 0.7 V when cold, where the NMOS pair takes over
XMp2 q2 vctrl ptail VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ low Vt, so it still conducts above 0.7 V when cold, where the NMOS pair takes over
XMq1 q1 q1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folds XMp1 into b2
XMq2 q2 q2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folds XMp2 into b1
XMq3 b2 q1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same sign as XMb2
XMq4 b1 q2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same sign as XMb1
XMb3 b1 b1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMb4 b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMb5 vdum b2 VDD VDD sky130_fd_pr__pfet_01v8 W=256 L=0.5 nf=32 ad=38.28 as=38.28 pd=264.58 ps=264.58 $ 64 units at XMb3's density, so b2 sits at b1 when balanced, and wide for gm
XMb6 vdum nsimp VSS VSS sky130_fd_pr__nfet_01v8 W=256 L=1 nf=64 ad=37.7 as=37.7 pd=260.58 ps=260.58 $ 64 units, twice trim 31, sinks the whole UP current while DN is held
XRz b2 bz VSS sky130_fd_pr__res_high_po_0p35 l=3 $ nulling zero, ~3.3 kOhm; 10 kOhm let vdum overshoot a falling step by 28 % at ff 125 C
XCc bz vdum sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Miller capacitor, ~1.25 pF, keeps the loop damped with XCd
XCd vdum VSS sky130_fd_pr__cap_mim_m3_1 w=89 l=89 $ ~16 pF, holds vdum within 50 mV through a 3 ns pulse at trim 31
.ends
