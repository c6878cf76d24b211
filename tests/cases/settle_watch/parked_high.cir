* Runs high within 0.5 us and stays parked at +9,300 ppm
vosc osc_ghz 0 pwl(0 3.216 0.5u 3.24 12u 3.24)
rosc osc_ghz 0 1k
.tran 1n {tstop} 0 10n
