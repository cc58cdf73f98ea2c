* Raw-file kinds: binary and ASCII, real and complex, one plot or several a file (test input for tupix.raw)
* RC low pass (1 kohm, 1 nF: 1 us, 159 kHz) driven by a step; a diode at 10 uA for a .dc sweep of temperature
V1 in 0 dc 0 ac 1 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
I1 0 d 10u
D1 d 0 dtemp
.model dtemp d is=1e-15
.control
set num_threads=1
* each analysis written binary, then ASCII, one plot a file
tran 10n 5u 0 10n
write tran_bin.raw v(out) v(in)
set filetype=ascii
write tran_ascii.raw v(out) v(in)
set filetype=binary
dc temp -40 125 5
write dc_bin.raw v(d)
set filetype=ascii
write dc_ascii.raw v(d)
set filetype=binary
ac dec 10 1k 100meg
write ac_bin.raw v(out) v(in)
set filetype=ascii
write ac_ascii.raw v(out) v(in)
set filetype=binary
op
echo op plot: $curplot
write op_bin.raw
set filetype=ascii
write op_ascii.raw
set filetype=binary
noise v(out) V1 dec 10 1k 100meg
setplot noise1
write noise_bin.raw
set filetype=ascii
write noise_ascii.raw
set filetype=binary
* several plots in one file: write groups the vectors by plot, in their order
write multi_bin.raw tran1.v(out) dc1.v(d) ac1.v(out) ac1.v(in) noise2.onoise_total
set filetype=ascii
write multi_ascii.raw tran1.v(out) dc1.v(d) ac1.v(out) ac1.v(in) noise2.onoise_total
.endc
.end
