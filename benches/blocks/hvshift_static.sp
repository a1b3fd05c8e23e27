hvshift delays and static supply currents
.include build/xschem/hvshift.spice
.option method=gear reltol=1e-4 chgtol=1e-16

VDD vdd 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vddd})

* switching copy
VIN in 0 pwl(0 0 2u 0 2.02u {vddd} 4u {vddd} 4.02u 0)
xsw in out outb vddd vdd 0 hvshift
cout out 0 20f
coutb outb 0 20f

* resting copies, IN low and IN high, each with its own supply meters
VLO in_lo 0 0
VHI in_hi 0 pwl(0 0 1u {vddd})
VDDLO vdd_lo vdd 0
VDDHI vdd_hi vdd 0
VDDDLO vddd_lo vddd 0
VDDDHI vddd_hi vddd 0
xlo in_lo out_lo outb_lo vddd_lo vdd_lo 0 hvshift
xhi in_hi out_hi outb_hi vddd_hi vdd_hi 0 hvshift

.tran 1n 30u
.meas tran t_rise when v(out)='vdd/2' rise=1 from=2u
.meas tran t_fall when v(out)='vdd/2' fall=1 from=4u
.meas tran delay_rise_ns param='(t_rise - 2.01u) * 1e9'
.meas tran delay_fall_ns param='(t_fall - 4.01u) * 1e9'
.meas tran outb_high find v(outb) at=5u
.meas tran out_lo find v(out_lo) at=29u
.meas tran out_hi find v(out_hi) at=29u
.meas tran ivdd_lo avg i(vddlo) from=20u to=30u
.meas tran ivdd_hi avg i(vddhi) from=20u to=30u
.meas tran ivddd_lo avg i(vdddlo) from=20u to=30u
.meas tran ivddd_hi avg i(vdddhi) from=20u to=30u
.meas tran ivdd_lo_na param='-ivdd_lo * 1e9'
.meas tran ivdd_hi_na param='-ivdd_hi * 1e9'
.meas tran ivddd_lo_na param='-ivddd_lo * 1e9'
.meas tran ivddd_hi_na param='-ivddd_hi * 1e9'
.end
