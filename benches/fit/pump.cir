* Charge pump current from vctrl in one state
* pump.inc is written for each run: models, cells, and the control lines that step
* the trim code, the switch state and vctrl, and print the current at each point.
.include "pump.inc"

* Trim code bits
.param t0={code-2*floor(code/2)} t1={floor(code/2)-2*floor(code/4)} t2={floor(code/4)-2*floor(code/8)}
.param t3={floor(code/8)-2*floor(code/16)} t4={floor(code/16)}

vdd VDD 0 {vdd}
vtrim0 trim0 0 {t0*vdd}
vtrim1 trim1 0 {t1*vdd}
vtrim2 trim2 0 {t2*vdd}
vtrim3 trim3 0 {t3*vdd}
vtrim4 trim4 0 {t4*vdd}

* Switch state: UP, DN and the enable
vup up 0 {up*vdd}
vupb upb 0 {(1-up)*vdd}
vdn dn 0 {dn*vdd}
vdnb dnb 0 {(1-dn)*vdd}
ven en 0 {enable*vdd}

* Pump with its bias block and the open forcing switches on vctrl
xbias VDD 0 VDD nbias pbias iref_cp vlo vmid vhi vvar bias
xcp VDD 0 up upb dn dnb iref_cp trim0 trim1 trim2 trim3 trim4 en 0 vctrl cp
xvforce VDD 0 vctrl vlo vmid vhi 0 0 vforce

* Hold vctrl through an ammeter: a current into the pump is positive
vlevel level 0 {level}
vsense level vctrl 0

.end
