* cp: current-steering charge pump with bleed
.subckt cp VDD VSS up upb dn dnb iref trim0 trim1 trim2 trim3 trim4 en vctrl

* take the reference current from the bias block
XMref ra iref VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four units of 4.7 uA
XMrefc iref pcas ra VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, sets the same Vsd as the UP cells

* make a plain NMOS bias for the cascode generators and the buffer
XMps nsimp iref VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMns nsimp nsimp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit

* bias the PMOS cascodes
XMpcs pcas nsimp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
XMpcb pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, leaves ~0.2 V on the mirrors

* bias the NMOS cascodes
XMncs ncas iref VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMncb ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, leaves ~0.2 V on the mirrors

* feed the DN reference from a copy of the UP cell, so DN tracks UP
XMnfm nfa iref VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four units, as the UP cells
XMnfc nbias pcas nfa VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, as the UP cells
XMnrc nbias ncas nra VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide-swing cascode, as the DN cells
XMnrm nra nbias VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units, as the DN cells

* feed 3 units into 10 DN-sized fingers, so each bleed finger carries 0.3 unit
XMlfm lfa iref VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=1 nf=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ three units, as the UP cells
XMlfc nbleed pcas lfa VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, as the UP cells
XMlrc nbleed ncas lra VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=10 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ ten fingers, as the DN cascodes
XMlrm lra nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=10 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ ten fingers, as the DN sinks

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
XMpcn0 pcas on0 pc0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpcp0 pcas offb0 pc0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpco0 pc0 on0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMncn0 ncas on0 nc0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMncp0 ncas offb0 nc0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMnco0 nc0 offb0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMum0 ua0 iref VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ UP source, 1x unit
XMuc0 xu pc0 ua0 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ UP cascode
XMdm0 da0 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DN sink, 1x unit
XMdc0 xd nc0 da0 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DN cascode
XMbm0 ba0 nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed, 1x 0.3 unit
XMbc0 xb nc0 ba0 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed cascode

* switch bit 1 (2 units) on its cascode gates
XMpcn1 pcas on1 pc1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpcp1 pcas offb1 pc1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpco1 pc1 on1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMncn1 ncas on1 nc1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMncp1 ncas offb1 nc1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMnco1 nc1 offb1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMum1 ua1 iref VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ UP source, 2x unit
XMuc1 xu pc1 ua1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ UP cascode
XMdm1 da1 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ DN sink, 2x unit
XMdc1 xd nc1 da1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ DN cascode
XMbm1 ba1 nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bleed, 2x 0.3 unit
XMbc1 xb nc1 ba1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bleed cascode

* switch bit 2 (4 units) on its cascode gates
XMpcn2 pcas on2 pc2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpcp2 pcas offb2 pc2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpco2 pc2 on2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMncn2 ncas on2 nc2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMncp2 ncas offb2 nc2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMnco2 nc2 offb2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMum2 ua2 iref VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ UP source, 4x unit
XMuc2 xu pc2 ua2 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ UP cascode
XMdm2 da2 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ DN sink, 4x unit
XMdc2 xd nc2 da2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ DN cascode
XMbm2 ba2 nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bleed, 4x 0.3 unit
XMbc2 xb nc2 ba2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bleed cascode

* switch bit 3 (8 units) on its cascode gates
XMpcn3 pcas on3 pc3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpcp3 pcas offb3 pc3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpco3 pc3 on3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMncn3 ncas on3 nc3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMncp3 ncas offb3 nc3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMnco3 nc3 offb3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMum3 ua3 iref VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ UP source, 8x unit
XMuc3 xu pc3 ua3 VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ UP cascode
XMdm3 da3 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ DN sink, 8x unit
XMdc3 xd nc3 da3 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ DN cascode
XMbm3 ba3 nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ bleed, 8x 0.3 unit
XMbc3 xb nc3 ba3 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ bleed cascode

* switch bit 4 (16 units) on its cascode gates
XMpcn4 pcas on4 pc4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpcp4 pcas offb4 pc4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes pcas to the cascode gate
XMpco4 pc4 on4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMncn4 ncas on4 nc4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMncp4 ncas offb4 nc4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes ncas to the cascode gate
XMnco4 nc4 offb4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode off when the bit is off
XMum4 ua4 iref VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=1 nf=16 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ UP source, 16x unit
XMuc4 xu pc4 ua4 VDD sky130_fd_pr__pfet_01v8 W=128 L=0.5 nf=16 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ UP cascode
XMdm4 da4 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=16 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ DN sink, 16x unit
XMdc4 xd nc4 da4 VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=16 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ DN cascode
XMbm4 ba4 nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=16 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ bleed, 16x 0.3 unit
XMbc4 xb nc4 ba4 VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=16 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ bleed cascode

* steer UP and DN between vctrl and the dummy node
XMsu vctrl upb xu VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ UP into vctrl
XMsud vdum up xu VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ UP into the dummy, matches XMsu
XMsd vctrl dn xd VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DN from vctrl
XMsdd vdum dnb xd VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DN from the dummy, matches XMsd

* steer the bleed into vctrl when enabled, into the dummy otherwise
Xeb en VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1 $ enable inverted for the dummy switch
XMsb vctrl en xb VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed from vctrl, as XMsd
XMsbd vdum enb xb VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bleed from the dummy, matches XMsb

* hold vdum at vctrl with a unity-gain buffer
XMbt btail nsimp VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two-unit tail
XMb1 b1 vdum btail VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ weak inversion, tracks down to 0.5 V
XMb2 b2 vctrl btail VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ weak inversion, tracks down to 0.5 V
XMb3 b1 b1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMb4 b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMb5 vdum b2 VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sources the DN current during UP pulses
XMb6 vdum nsimp VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ eight units, sinks UP current while DN leads
XRz b2 bz VSS sky130_fd_pr__res_high_po_0p35 l=10 $ nulling zero, ~10 kOhm
XCc bz vdum sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ Miller capacitor, ~0.8 pF
XCd vdum VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ holds vdum during pulses, ~3.2 pF
.ends
