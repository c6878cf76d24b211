* Loop filter impedance at vctrl with the pump and forcing switches attached
* filter.inc is written for each run: models, cells, vmid and the control lines.
.include "filter.inc"

vdd VDD 0 {vdd}

* Pump idle at trim 16, switches open
xbias VDD 0 VDD nbias pbias iref_cp vlo vmid_tap vhi vvar bias
xcp VDD 0 0 VDD 0 VDD iref_cp 0 0 0 0 VDD VDD 0 vctrl cp
xvforce VDD 0 vctrl vlo vmid_tap vhi 0 0 vforce
xfilter vctrl vtune 0 loop_filter
cw_vctrl vctrl 0 10f
cw_vtune vtune 0 12f

* Hold vctrl at vmid through a choke that is open over the sweep, and probe it with 1 A
vhold hold 0 {vmid}
lhold hold vctrl 1e6
iprobe 0 vctrl dc 0 ac 1

.end
