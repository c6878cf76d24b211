* loop_filter: passive second-order filter with post pole
.subckt loop_filter vctrl vtune VSS

* build R1 from five 3.33k units, matched to R_ref in bias
XR1A vctrl r1a VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ unit 3.33k, same as bias R_ref
XR1B r1a r1b VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ unit 3.33k
XR1C r1b r1c VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ unit 3.33k
XR1D r1c r1d VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ unit 3.33k
XR1E r1d zero VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ unit 3.33k

* build C1 from thirty 4.1 pF plates
XC1A zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate; 123 pF keeps the step tail near 10 ppm
XC1B zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1C zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1D zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1E zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1F zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1G zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1H zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1I zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1J zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1K zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1L zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1M zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1N zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1O zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1P zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1Q zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1R zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1S zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1T zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1U zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1V zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1W zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1X zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1Y zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1Z zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1AA zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1BB zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1CC zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate
XC1DD zero VSS sky130_fd_pr__cap_mim_m3_1 w=45.13 l=45.13 $ 4.1 pF plate

* add C2 for the 2.15 MHz pole
XC2 vctrl VSS sky130_fd_pr__cap_mim_m3_1 w=48.33 l=48.33 $ 4.7 pF

* add the 12 MHz post-filter, three units and C3
XR3A vctrl r3a VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ unit 3.33k
XR3B r3a r3b VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ unit 3.33k
XR3C r3b vtune VSS sky130_fd_pr__res_high_po_1p41 l=13.25 $ unit 3.33k
XC3 vtune VSS sky130_fd_pr__cap_mim_m3_1 w=25.64 l=25.64 $ 1.33 pF, pole at 12 MHz

.ends loop_filter
