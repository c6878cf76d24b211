* Dips below -5,000 ppm from 2.44 to 2.72 us after 2 us, then settles
vosc osc_ghz 0 pwl(0 3.216 1u 3.21 2u 3.205 2.6u 3.19 3.2u 3.21 12u 3.21)
rosc osc_ghz 0 1k
.tran 1n {tstop} 0 10n
