* rc_step: RC step response written as binary and ascii raw files
V1 in 0 PULSE(0 1 1n 0.2n 0.2n 4n 8n)
R1 in out 1k
C1 out 0 1p
.options method=trap
.tran 0.2n 10n
.control
run
set filetype=binary
write rc_step_binary.raw v(in) v(out) i(V1)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out) i(V1)
.endc
.end
