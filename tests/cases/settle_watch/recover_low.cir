* Parked at -9,300 ppm until 2 us, then pulls back into the band by 5.1 us
vosc osc_ghz 0 pwl(0 3.216 0.5u 3.18 2u 3.18 5u 3.193 6u 3.21 12u 3.21)
rosc osc_ghz 0 1k
.tran 1n {tstop} 0 10n
