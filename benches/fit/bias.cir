* Bias block operating point: ladder taps and bias lines
.include "bias.inc"

vaux VDDA 0 {vdd}
xbias VDDA 0 VDDA nbias pbias iref_cp vlo vmid vhi vvar bias

* End iref_cp in a diode like the pump's
xiref iref_cp iref_cp VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
print v(vlo) v(vmid) v(vhi) v(vvar) v(nbias) v(pbias)
quit
.endc
.end
