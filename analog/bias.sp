* bias: beta-multiplier reference, pump reference and ladder
.subckt bias VDD VSS en nbias pbias iref_cp vlo vmid vhi vvar

* invert enable
XMI1 enb en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static inverter
XMI2 enb en VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static inverter

* set 20 uA a branch with a beta multiplier
XMC1 ncore pcore VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ long L for supply rejection
XMC2 pcore pcore VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ mirror diode
XMC3 ncore ncore VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ unit device
XMC4 pcore ncore degen VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ K=4, gm = 1/Rs
XRC1 degen degen1 VSS sky130_fd_pr__res_high_po_1p41 l=12.25 $ Rs, 20 uA at tt
XRC2 degen1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=12.25 $ Rs, 20 uA at tt

* kick the core out of its zero state
XMS1 start enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 2 uA
XMS2 start ncore VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds start low when running
XMS3 pcore start VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the PMOS mirror on
XMS4 start enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start low when disabled

* disable the core
XMD1 pcore en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
XMD2 ncore enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch

* drive nbias, four units into a four-unit diode
XMN1 nbias pcore VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 nf=8 ad=5.22 as=5.22 pd=38.6 ps=38.6 $ 4x core, 80 uA
XMN2 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=4 ad=0.725 as=0.725 pd=6.45 ps=6.45 $ four W=1 L=0.5 units
XMN3 nbias enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pull low when disabled
XCN nbias VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF decoupling

* filter the core for the pbias mirror
* XMP1 sees ncore through a 16 kHz low-pass, so the core's noise no longer reaches the tail
* through pbias. The filter is not placed at the tail gate, because the tank's swing on that
* gate makes a high-impedance node there drift in transient.
XRF1 ncore ncore_filter VSS sky130_fd_pr__res_high_po_0p35 l=500 $ 500 kOhm, half of the filter resistor
XRF2 ncore_filter ncore_quiet VSS sky130_fd_pr__res_high_po_0p35 l=500 $ 500 kOhm, half of the filter resistor
XCF ncore_quiet VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF, pole near 16 kHz

* bypass the filter while the bias starts
* The bypass opens on a ramp that begins only once the core conducts, so ncore_quiet
* follows ncore through start-up and the slow filter never has to settle a large step.
XMK1 release_stack pcore VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak copy of the core current
XMK2 release pcore release_stack VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stacked, about 0.1 uA
XCK release VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF, sets the ramp
XMK3 release enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ rearms the bypass when disabled
XMK4 release_b release VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static inverter
XMK5 release_b release VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static inverter
XMK6 ncore_quiet release_b ncore VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, n side
XMK7 ncore_quiet release ncore VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, p side

* drive pbias, 32 units out of a 32-unit diode
* The tail's own gate capacitance decouples pbias. A MIM here slowed the recovery from the tank's
* start-up, and each millivolt on pbias moves the oscillator by about 260 ppm.
XMP1 pbias ncore_quiet VSS VSS sky130_fd_pr__nfet_01v8 W=128 L=2 nf=32 ad=20.88 as=20.88 pd=154.44 ps=154.44 $ 32x core, 640 uA, so the tail copies its noise only 9 times
XMP2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 nf=32 ad=10.44 as=10.44 pd=82.44 ps=82.44 $ 32 W=2 L=0.5 units against the tail's 300
XMP3 pbias en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pull high when disabled

* regulate vref across R_ref, output drain sinks iref_cp
XMA1 tail pcore VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
XMA2 load vref tail tail sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4 $ own well, weak inversion
XMA3 gate vsense tail tail sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4 $ own well, weak inversion
XMA4 load load VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMA5 gate load VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMA6 gate enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output off when disabled
XCA gate VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF dominant pole
XMR1 iref_cp gate vsense VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9 $ wide, stays saturated at 0.4 V
XRR1 vsense rref1 VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ R_ref unit, matches R1
XRR2 rref1 rref2 VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ R_ref unit, matches R1
XRR3 rref2 rref3 VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ R_ref unit, matches R1
XRR4 rref3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ R_ref unit, matches R1

* divide VDD in 108 equal units, taps counted from VSS
* Move vvar by renaming another unit's node to vvar_tap (one unit is 0.93 % of VDD).
XRL1 lad1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL2 lad2 lad1 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL3 lad3 lad2 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL4 lad4 lad3 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL5 lad5 lad4 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL6 lad6 lad5 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL7 lad7 lad6 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL8 lad8 lad7 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL9 lad9 lad8 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL10 lad10 lad9 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL11 lad11 lad10 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL12 lad12 lad11 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL13 lad13 lad12 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL14 lad14 lad13 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL15 vref lad14 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL16 lad16 vref VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL17 lad17 lad16 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL18 lad18 lad17 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL19 lad19 lad18 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL20 lad20 lad19 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL21 lad21 lad20 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL22 lad22 lad21 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL23 lad23 lad22 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL24 lad24 lad23 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL25 lad25 lad24 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL26 lad26 lad25 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL27 lad27 lad26 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL28 lad28 lad27 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL29 lad29 lad28 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL30 lad30 lad29 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL31 lad31 lad30 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL32 lad32 lad31 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL33 lad33 lad32 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL34 lad34 lad33 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL35 lad35 lad34 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL36 lad36 lad35 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL37 lad37 lad36 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL38 lad38 lad37 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL39 vlo lad38 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL40 lad40 vlo VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL41 lad41 lad40 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL42 lad42 lad41 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL43 lad43 lad42 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL44 lad44 lad43 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL45 lad45 lad44 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL46 lad46 lad45 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL47 lad47 lad46 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL48 lad48 lad47 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL49 lad49 lad48 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL50 lad50 lad49 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL51 vmid lad50 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL52 lad52 vmid VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL53 lad53 lad52 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL54 lad54 lad53 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL55 lad55 lad54 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL56 lad56 lad55 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL57 lad57 lad56 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL58 lad58 lad57 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL59 lad59 lad58 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL60 lad60 lad59 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL61 lad61 lad60 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL62 lad62 lad61 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL63 vhi lad62 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL64 lad64 vhi VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL65 lad65 lad64 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL66 lad66 lad65 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL67 lad67 lad66 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL68 lad68 lad67 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL69 lad69 lad68 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL70 lad70 lad69 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL71 lad71 lad70 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL72 lad72 lad71 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL73 lad73 lad72 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL74 lad74 lad73 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL75 lad75 lad74 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL76 lad76 lad75 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL77 lad77 lad76 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL78 lad78 lad77 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL79 lad79 lad78 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL80 lad80 lad79 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL81 lad81 lad80 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL82 vvar_tap lad81 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ tap 82 (0.759 VDD) for vvar puts the varactor step at vmid
XRL83 lad83 vvar_tap VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL84 lad84 lad83 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL85 lad85 lad84 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL86 lad86 lad85 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL87 lad87 lad86 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL88 lad88 lad87 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL89 lad89 lad88 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL90 lad90 lad89 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL91 lad91 lad90 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL92 lad92 lad91 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL93 lad93 lad92 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL94 lad94 lad93 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL95 lad95 lad94 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL96 lad96 lad95 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL97 lad97 lad96 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL98 lad98 lad97 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL99 lad99 lad98 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL100 lad100 lad99 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL101 lad101 lad100 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL102 lad102 lad101 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL103 lad103 lad102 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL104 lad104 lad103 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL105 lad105 lad104 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL106 lad106 lad105 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL107 lad107 lad106 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XRL108 VDD lad107 VSS sky130_fd_pr__res_high_po_2p85 l=4.2 $ 622 ohm unit, wide for matching
XCV vvar_tap VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, holds the tap against the amplifier's kickback
XCR vref VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, quiet pump reference

* compare vvar with the tap
* The amplifier runs on about 0.4 uA so that with XCE its loop crosses near 50 kHz. The follower
* alone answers the tank's kicks, and the amplifier's and the ladder's noise is filtered by 1 MHz.
XME1 error_fb vvar error_tail VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ weak inversion, area for a 1.7 mV offset
XME2 error_ref vvar_tap error_tail VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ matches XME1
XME3 error_fb error_fb VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ low Vsg leaves the pair 0.16 V at ff_cold
XME4 error_ref error_ref VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ matches XME3
XME5 error_mirror error_fb VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ copies XME3
XME6 follower_gate error_ref VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ copies XME4
XME7 error_mirror error_mirror VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion keeps its offset share small
XME8 follower_gate error_mirror VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XME7
XME9 error_tail nbias error_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ with XME10 about 0.4 uA
XME10 error_stack nbias VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stacked for the long tail
XME11 follower_gate enb lad29 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ presets the gate near its level (0.23 to 0.34 VDD) while disabled
XCE follower_gate VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, dominant pole of the slow loop

* drive vvar with a flipped voltage follower
XMF1 pass_gate follower_gate vvar vvar sky130_fd_pr__pfet_01v8 W=80 L=0.25 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ own well, L trades Vsg for gain
XMF2 pass_gate nbias_quiet VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 30 uA through XMF1
XRQ nbias nbias_quiet VSS sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kOhm, keeps nbias noise off vvar
XCQ nbias_quiet VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF, 135 kHz with XRQ
XMF3 vvar pass_gate VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ sources the gates' start-up charge
XMF4 vvar nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA more in XMF3, sinks a vtune step
XMF5 pass_gate en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass device off when disabled
XCS vvar snubber sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF
XRS snubber VSS VSS sky130_fd_pr__res_high_po_1p41 l=1 $ 0.5 kOhm damps the follower without its load

.ends bias
