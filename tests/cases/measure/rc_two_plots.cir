* rc_two_plots: AC and transient analyses in one raw file
V1 in 0 PULSE(0 1 1n 0.2n 0.2n 4n 8n) AC 1
R1 in out 1k
C1 out 0 1p
.options method=trap
.save v(out) i(V1)
.ac dec 2 1e6 1e9
.tran 0.5n 5n
.end
