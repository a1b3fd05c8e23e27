hvshift rest state: OUT high whenever VDDD is absent, VDD up
.include build/xschem/hvshift.spice
.option method=gear reltol=1e-4 chgtol=1e-16

* VDD up with VDDD absent, VDDD up with IN low, a 1 us collapse, VDDD back, a 20 us collapse
VDD vdd 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 10u 0 11u {vddd} 20u {vddd} 21u 0 30u 0 31u {vddd} 40u {vddd} 60u 0)
VIN in 0 0
VMETER vdd_dut vdd 0
xdut in out outb vddd vdd_dut 0 hvshift
cout out 0 20f
coutb outb 0 20f

.tran 10n 80u
.meas tran out_absent find v(out) at=9.9u
.meas tran out_present find v(out) at=19.9u
.meas tran out_fast_collapse find v(out) at=29.9u
.meas tran out_back find v(out) at=39.9u
.meas tran out_slow_collapse find v(out) at=79.9u
.meas tran t_fast when v(out)='vdd/2' rise=2
.meas tran fast_collapse_ns param='(t_fast - 20u) * 1e9'
.meas tran vddd_at_flip find v(vddd) when v(out)='vdd/2' rise=3
.meas tran ivdd_absent avg i(vmeter) from=70u to=80u
.meas tran ivdd_absent_na param='-ivdd_absent * 1e9'
.end
