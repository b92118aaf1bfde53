rc_step: test case for the raw reader, an RC step written as an ASCII raw file
* run by the tests as: ngspice -b rc_step.sp
V1 in 0 pulse(0 1 10n 1n 1n 100n 200n)
R1 in out 1k
C1 out 0 10p
.control
set filetype=ascii
tran 5n 60n 0 5n
write rc_step.raw v(in) v(out) i(v1)
.endc
.end
