* Tracking integrator alone, fed and loaded as in the IP
* track.inc is written for each run: models, cells, the drive waveforms and the analysis.
.include "track.inc"
.options method=trap reltol=1e-4

* Supplies
* The block has its own supply so that its current alone gives the power figure.
vsupply VDD 0 dc {vdd} pwl(0 0 5u {vdd})
vbench bench_vdd 0 dc {vdd} pwl(0 0 5u {vdd})

* Divide the bench supply for vmid (51/108) and vpark (54/108)
xdiv_low vmid 0 0 sky130_fd_pr__res_high_po_1p41 l=102
xdiv_mid vpark vmid 0 sky130_fd_pr__res_high_po_1p41 l=6
xdiv_high bench_vdd vpark 0 sky130_fd_pr__res_high_po_1p41 l=108
xcap_vmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cw_vmid vmid 0 6f
cw_vpark vpark 0 6f

* Feed vctrl through the source impedance of the loop filter's R1
xr_ctrl ctrl_drive vctrl 0 sky130_fd_pr__res_high_po_1p41 l=72
cw_vctrl vctrl 0 10f

* Drive hold and freeze from kit buffers, as the logic does
xbuf_hold hold_drive 0 0 bench_vdd bench_vdd hold sky130_fd_sc_hd__buf_1
xbuf_freeze freeze_drive 0 0 bench_vdd bench_vdd freeze sky130_fd_sc_hd__buf_1
cw_hold hold 0 4f
cw_freeze freeze 0 4f

* Block under test
xtrack VDD 0 vctrl vmid vpark vtrack hold freeze range track

* Load vtrack with the oscillator's tracking varactors, their gates AC-grounded
xcoupling_p tank_cm gate_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xbias_p gate_p vvar 0 sky130_fd_pr__res_high_po_1p41 l=2.3
xvaractor_p vtrack gate_p vtrack vtrack sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=56 ad=44.9 as=44.9 pd=326 ps=326
xcoupling_n tank_cm gate_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xbias_n gate_n vvar 0 sky130_fd_pr__res_high_po_1p41 l=2.3
xvaractor_n vtrack gate_n vtrack vtrack sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=56 ad=44.9 as=44.9 pd=326 ps=326
xdiv_vvar_low vvar 0 0 sky130_fd_pr__res_high_po_1p41 l=164
xdiv_vvar_high bench_vdd vvar 0 sky130_fd_pr__res_high_po_1p41 l=52
xdiv_cm_low tank_cm 0 0 sky130_fd_pr__res_high_po_1p41 l=60
xdiv_cm_high bench_vdd tank_cm 0 sky130_fd_pr__res_high_po_1p41 l=76
cw_vtrack vtrack 0 12f

* Load range with a logic input
xrange_load range 0 0 bench_vdd bench_vdd range_sink sky130_fd_sc_hd__inv_1
cw_range range 0 4f

.end
