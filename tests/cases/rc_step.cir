* RC step: a raw file with a known answer (test input for tupix.raw)
* v(out) = 1 - exp(-t/1us)
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
tran 10n 5u 0 10n
write rc_step.raw v(out) v(in)
.endc
.end
