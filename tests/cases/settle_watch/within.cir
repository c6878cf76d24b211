* Pulls in from +1,900 ppm and stays within +-320 ppm from 0.5 us
vosc osc_ghz 0 pwl(0 3.216 0.5u 3.209 1u 3.211 1.5u 3.209 2u 3.211 2.5u 3.209 3u 3.211 3.5u 3.209 4u 3.211 4.5u 3.209 5u 3.211 5.5u 3.209 6u 3.211 6.5u 3.209 7u 3.211 7.5u 3.209 8u 3.211 8.5u 3.209 9u 3.211 9.5u 3.209 10u 3.211 10.5u 3.209 11u 3.211 11.5u 3.209 12u 3.211)
rosc osc_ghz 0 1k
.tran 1n {tstop} 0 10n
