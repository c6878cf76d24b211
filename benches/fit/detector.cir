* Phase detector on coincident reference and divider edges, loaded by the pump
* detector.inc is written for each run: models, cells, the period and the control lines.
.include "detector.inc"

vdd VDD 0 {vdd}

* Give ref and fb the same edge through matching kit inverters
vclock clock_source 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50e-12} {period})
rclock clock_source clock_in 50
xref1 clock_in 0 0 VDD VDD ref_mid sky130_fd_sc_hd__inv_1
xref2 ref_mid 0 0 VDD VDD ref sky130_fd_sc_hd__inv_1
xfb1 clock_in 0 0 VDD VDD fb_mid sky130_fd_sc_hd__inv_1
xfb2 fb_mid 0 0 VDD VDD fb sky130_fd_sc_hd__inv_1

* Detector into the pump at trim 16, vctrl held at vmid
xpfd VDD 0 ref fb up upb dn dnb pfd
xbias VDD 0 VDD nbias pbias iref_cp vlo vmid vhi vvar bias
xcp VDD 0 up upb dn dnb iref_cp 0 0 0 0 VDD VDD 0 vctrl cp
vctrl vctrl 0 {0.85*vdd/1.8}

* Wire loads as estimated in the IP
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

.end
