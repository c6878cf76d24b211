* Pulls in from +1,900 ppm, then runs away low past -5,000 ppm at 3.263 us
vosc osc_ghz 0 pwl(0 3.216 1u 3.21 2u 3.205 6u 3.17 12u 3.17)
rosc osc_ghz 0 1k
.tran 1n {tstop} 0 10n
