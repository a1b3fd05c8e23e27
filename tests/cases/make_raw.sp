calmeas test cases, remade by running "ngspice -b make_raw.sp" in this folder

* A 20 kHz sine (v(in)) and a copy with exactly 2 % second harmonic (v(out)).
* The RC branch only makes the time steps uneven, as in a real bench, and the
* tight reltol keeps the Newton error of the B source near 3 uV.
vin in 0 dc 0 sin(2.0 0.15 20k)
bout out 0 v = v(in) + (4/15) * (v(in) - 2) * (v(in) - 2)
rstep in rc 10k
cstep rc 0 100p

* RLC Butterworth lowpass, f0 = 200 kHz and Q = 0.7071
vac drive 0 dc 0 ac 1
rser drive mid 1125.395
lser mid lc 633.257u
cshunt lc 0 1n

.options reltol=1e-6

.control
set filetype=binary
tran 2u 150u
write sine_tran.raw v(in) v(out)

* ngspice would take a ">" as its own redirection, so dd cuts the copy
shell dd if=sine_tran.raw of=sine_tran_cut.raw bs=2000 count=1 status=none

ac dec 20 1k 10meg
noise v(lc) vac dec 10 1k 10meg
setplot ac1
write plots.raw v(lc)
set appendwrite
setplot noise1
write plots.raw onoise_spectrum
unset appendwrite

set filetype=ascii
setplot ac1
write rlc_ac.raw v(lc)
.endc
.end
