* Pump's dummy buffer through missing reference and divider edges
* pump_buffer_edges.inc is written for each corner: models, cells, the clock sources with
* their edge schedule, a small step of vctrl for the ringing, and the control lines that set
* the trim and vctrl for each run.
.include "pump_buffer_edges.inc"

vdd VDD 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

* Drive ref and fb through matching kit inverters
rref ref_source ref_in 50
xref1 ref_in 0 0 VDD VDD ref_mid sky130_fd_sc_hd__inv_1
xref2 ref_mid 0 0 VDD VDD ref sky130_fd_sc_hd__inv_1
rfb fb_source fb_in 50
xfb1 fb_in 0 0 VDD VDD fb_mid sky130_fd_sc_hd__inv_1
xfb2 fb_mid 0 0 VDD VDD fb sky130_fd_sc_hd__inv_1

* Detector into the pump, enabled and filtered as in lock
xpfd VDD 0 ref fb up upb dn dnb pfd
xbias VDD 0 VDD nbias pbias iref_cp vlo vmid vhi vvar bias
xcp VDD 0 up upb dn dnb iref_cp trim0 trim1 trim2 trim3 trim4 VDD 0 vctrl cp
xvforce VDD 0 vctrl vlo vmid vhi 0 0 vforce

* Wire loads as estimated in the IP
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

* Hold vctrl through an ammeter, above the step of the include
vlevel level 0 0.5
vsense stepped vctrl 0

.end
