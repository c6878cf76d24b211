* Pump's dummy buffer in DC, steering held by sources
* pump_buffer_dc.inc is written for each corner: models, cells, and the control lines that
* set the trim and the steering state and sweep vctrl.
.include "pump_buffer_dc.inc"

vdd VDD 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

* Steering: UP into the dummy, DN from the dummy
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* Pump with its bias block and the open forcing switches on vctrl
xbias VDD 0 VDD nbias pbias iref_cp vlo vmid vhi vvar bias
* Enabled, with the gate-line bypass open as in lock
xcp VDD 0 up upb dn dnb iref_cp trim0 trim1 trim2 trim3 trim4 VDD 0 vctrl cp
xvforce VDD 0 vctrl vlo vmid vhi 0 0 vforce

* Hold vctrl through an ammeter: a current into the pump is positive
vlevel level 0 0.85
vsense level vctrl 0

.end
