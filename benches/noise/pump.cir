* ABALUN charge pump output current noise in one switch state
* vctrl is held near the lock voltage and the noise current into the holding
* source is read through a 1 V/A sensor. pump_setting.inc gives the models,
* cells, a copy of cp with its shared gate lines as ports, the trim bits, the
* UP and DN states, the held vctrl, one AC current source on each line and the
* control lines. Each line's noise voltage and its transfer to the sensor in
* this state are written beside the output noise.
.include "pump_setting.inc"

* Pump fed by the bias block's reference
vdd_ip VDD 0 {vdd}
xbias VDD 0 VDD bias_nbias bias_pbias iref_cp vlo vmid vhi vvar bias
vup up 0 {up*vdd}
vupb upb 0 {(1-up)*vdd}
vdn dn 0 {dn*vdd}
vdnb dnb 0 {(1-dn)*vdd}
vtrim0 trim0 0 {t0*vdd}
vtrim1 trim1 0 {t1*vdd}
vtrim2 trim2 0 {t2*vdd}
vtrim3 trim3 0 {t3*vdd}
vtrim4 trim4 0 {t4*vdd}

* Held output and its current sensor
vhold vctrl 0 dc {vctrl} ac 1
hsense sense 0 vhold 1

* KLU gives wrong .noise results, so the default solver stays.
.options vntol=1e-5 abstol=1e-12
.end
