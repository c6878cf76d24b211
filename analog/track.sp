* track: tracking integrator with park, freeze and window flag
.subckt track VDD VSS vctrl vmid vpark vtrack hold freeze range

* decode hold and freeze
XLH1 hold_b hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum
XLH2 hold_b hold VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum
XLR1 run hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum
XLR2 run freeze VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum
XLR3 run_stack hold VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum
XLR4 run freeze run_stack VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum
XLR5 run_b run VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum
XLR6 run_b run VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum

* set the reference current with a weak-inversion beta multiplier
* The current is n*Vt*ln(8)/R, so the pair's gm, a tenth of it over 2*n*Vt, depends on R alone.
XMC1 ncore ncore VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, weak inversion
XMC2 pcore ncore degen VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ eight units, K=8
XRC1 degen degen1 VSS sky130_fd_pr__res_high_po_0p35 l=260 $ quarter of R, about 70 nA at tt
XRC2 degen1 degen2 VSS sky130_fd_pr__res_high_po_0p35 l=260 $ quarter of R
XRC3 degen2 degen3 VSS sky130_fd_pr__res_high_po_0p35 l=260 $ quarter of R
XRC4 degen3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=260 $ quarter of R
XMC3 ncore pcore VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for supply rejection
XMC4 pcore pcore VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode

* start the core
XMS1 start_1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, stacked
XMS2 start_2 VSS start_1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, stacked
XMS3 start VSS start_2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.5 uA
XMS4 start ncore VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ sinks 20 times the core, holds start low
XMS5 pcore start VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kicks the PMOS mirror on

* compare vctrl with vmid
XMT1 tail ncore VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a tenth of the core, about 7 nA
XMT2 mirror vctrl tail VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, offset sigma 1.5 mV with its load
XMT3 ota_out vmid tail VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMT2
XMT4 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, little DIBL against vtrack
XMT5 ota_out mirror VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMT4

* connect the output while running, else dump it on vpark
XSO1 vtrack run ota_out VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little charge
XSO2 vtrack run_b ota_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little charge
XSD1 vpark run_b ota_out VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSD2 vpark run ota_out VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* park vtrack on vpark
XSP1 vpark hold park VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its junctions leak into vtrack
XSP2 vpark hold_b park VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, Ron is small beside the resistor
XRP1 park park1 VSS sky130_fd_pr__res_high_po_0p35 l=250 $ third of 750 kOhm
XRP2 park1 park2 VSS sky130_fd_pr__res_high_po_0p35 l=250 $ third of 750 kOhm
XRP3 park2 vtrack VSS sky130_fd_pr__res_high_po_0p35 l=250 $ third of 750 kOhm
XCT vtrack VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF integrator

* divide VDD in 100 units for the window
* Move a threshold by renaming the unit node it uses (tap k is k/100 of VDD).
XRL1 lad1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL2 lad2 lad1 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL3 lad3 lad2 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL4 lad4 lad3 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL5 lad5 lad4 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL6 lad6 lad5 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL7 lad7 lad6 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL8 lad8 lad7 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL9 lad9 lad8 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL10 lad10 lad9 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL11 lad11 lad10 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL12 lad12 lad11 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL13 lad13 lad12 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL14 lad14 lad13 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL15 lad15 lad14 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL16 lad16 lad15 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL17 lad17 lad16 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL18 lad18 lad17 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL19 lad19 lad18 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL20 lad20 lad19 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL21 lad21 lad20 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL22 lad22 lad21 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL23 lad23 lad22 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL24 lad24 lad23 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL25 lad25 lad24 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL26 lad26 lad25 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL27 lad27 lad26 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL28 lad28 lad27 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL29 lad29 lad28 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL30 lad30 lad29 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL31 lad31 lad30 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL32 lad32 lad31 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL33 lad33 lad32 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL34 lad34 lad33 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL35 window_low lad34 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ tap 35, lower threshold 0.35 VDD
XRL36 lad36 window_low VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL37 lad37 lad36 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL38 lad38 lad37 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL39 lad39 lad38 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL40 lad40 lad39 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL41 lad41 lad40 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL42 lad42 lad41 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL43 lad43 lad42 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL44 lad44 lad43 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL45 lad45 lad44 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL46 lad46 lad45 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL47 lad47 lad46 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL48 lad48 lad47 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL49 lad49 lad48 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL50 lad50 lad49 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL51 lad51 lad50 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL52 lad52 lad51 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL53 lad53 lad52 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL54 lad54 lad53 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL55 lad55 lad54 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL56 lad56 lad55 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL57 lad57 lad56 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL58 lad58 lad57 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL59 lad59 lad58 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL60 lad60 lad59 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL61 lad61 lad60 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL62 window_high lad61 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ tap 62, upper threshold 0.62 VDD
XRL63 lad63 window_high VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL64 lad64 lad63 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL65 lad65 lad64 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL66 lad66 lad65 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL67 lad67 lad66 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL68 lad68 lad67 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL69 lad69 lad68 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL70 lad70 lad69 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL71 lad71 lad70 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL72 lad72 lad71 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL73 lad73 lad72 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL74 lad74 lad73 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL75 lad75 lad74 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL76 lad76 lad75 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL77 lad77 lad76 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL78 lad78 lad77 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL79 lad79 lad78 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL80 lad80 lad79 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL81 lad81 lad80 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL82 lad82 lad81 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL83 lad83 lad82 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL84 lad84 lad83 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL85 lad85 lad84 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL86 lad86 lad85 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL87 lad87 lad86 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL88 lad88 lad87 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL89 lad89 lad88 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL90 lad90 lad89 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL91 lad91 lad90 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL92 lad92 lad91 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL93 lad93 lad92 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL94 lad94 lad93 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL95 lad95 lad94 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL96 lad96 lad95 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL97 lad97 lad96 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL98 lad98 lad97 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL99 lad99 lad98 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit
XRL100 VDD lad99 VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm unit

* compare vtrack against the lower threshold
* Each comparator's switched sink holds its first stage low until vtrack passes the tap by
* about 10 mV, so a threshold lies that much higher for a rising vtrack than for a falling one.
XKL1 low_tail ncore VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the core, about 70 nA
XKL2 low_mirror vtrack low_tail VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2, offset well under a tap step
XKL3 low_first window_low low_tail VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2, offset well under a tap step
XKL4 low_mirror low_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XKL5 low_first low_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XKL6 low_second low_first VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage, high while vtrack is below the tap
XKL7 low_second ncore VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load, about 70 nA
XKL8 low_first low_second low_hysteresis VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XKL9 low_hysteresis ncore VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 5 nA, a 10 mV shift

* compare vtrack against the upper threshold
XKH1 high_tail ncore VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the core, about 70 nA
XKH2 high_mirror vtrack high_tail VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2, offset well under a tap step
XKH3 high_first window_high high_tail VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2, offset well under a tap step
XKH4 high_mirror high_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XKH5 high_first high_mirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XKH6 high_second high_first VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage, high while vtrack is below the tap
XKH7 high_second ncore VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load, about 70 nA
XKH8 high_first high_second high_hysteresis VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XKH9 high_hysteresis ncore VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 5 nA, a 10 mV shift

* flag either side: range = nand(not below, not above)
XF1 below_b low_second VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum
XF2 below_b low_second VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum
XF3 range below_b range_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum
XF4 range_stack high_second VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum
XF5 range below_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum
XF6 range high_second VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum

.ends track
