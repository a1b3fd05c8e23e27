lvshift: BGOOD at VDD level brought down to VDDD
.include build/xschem/lvshift.spice
.option method=gear reltol=1e-4 chgtol=1e-16

VDDD vddd 0 pwl(0 0 1u {vddd})

* switching copy
VIN in 0 pwl(0 0 2u 0 2.02u {vdd} 4u {vdd} 4.02u 0)
xsw in out vddd 0 lvshift
cout out 0 5f

* resting copies, IN low and IN at VDD, each with its own supply meter
VLO in_lo 0 0
VHI in_hi 0 pwl(0 0 1u {vdd})
VDDDLO vddd_lo vddd 0
VDDDHI vddd_hi vddd 0
xlo in_lo out_lo vddd_lo 0 lvshift
xhi in_hi out_hi vddd_hi 0 lvshift

.tran 1n 10u
.meas tran t_in_rise when v(in)='vddd/2' rise=1
.meas tran t_in_fall when v(in)='vddd/2' fall=1
.meas tran t_rise when v(out)='vddd/2' rise=1 from=2u
.meas tran t_fall when v(out)='vddd/2' fall=1 from=4u
.meas tran delay_rise_ns param='(t_rise - t_in_rise) * 1e9'
.meas tran delay_fall_ns param='(t_fall - t_in_fall) * 1e9'
.meas tran out_lo find v(out_lo) at=9.9u
.meas tran out_hi find v(out_hi) at=9.9u
.meas tran ivddd_lo avg i(vdddlo) from=8u to=10u
.meas tran ivddd_hi avg i(vdddhi) from=8u to=10u
.meas tran ivddd_lo_na param='-ivddd_lo * 1e9'
.meas tran ivddd_hi_na param='-ivddd_hi * 1e9'
.end
