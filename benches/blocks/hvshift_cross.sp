hvshift crossing: VDDD 1.08 V against VDD 3.6 V, with full and half pull-downs
* Run at the slow corner and -40 C. The second copy has its pull-downs at half width,
* so its switching shows that the cell has twice the pull-down strength it needs.
.include build/xschem/hvshift.spice
.option method=gear reltol=1e-4 chgtol=1e-16

VDD vdd 0 pwl(0 0 1u 3.6)
VDDD vddd 0 pwl(0 0 1u 1.08)
VIN in 0 pwl(0 0 2u 0 2.02u 1.08 4u 1.08 4.02u 0)

xfull in out_full outb_full vddd vdd 0 hvshift
xhalf in out_half outb_half vddd vdd 0 hvshift
cfull out_full 0 20f
chalf out_half 0 20f

.control
alter @n.xhalf.xmn1.nsg13_hv_nmos[w] = 0.75u
alter @n.xhalf.xmn2.nsg13_hv_nmos[w] = 0.75u
tran 1n 6u
meas tran full_rise when v(out_full)=1.8 rise=1 from=2u
meas tran full_fall when v(out_full)=1.8 fall=1 from=4u
meas tran half_rise when v(out_half)=1.8 rise=1 from=2u
meas tran half_fall when v(out_half)=1.8 fall=1 from=4u
let full_rise_ns = (full_rise - 2.01u) * 1e9
let full_fall_ns = (full_fall - 4.01u) * 1e9
let half_rise_ns = (half_rise - 2.01u) * 1e9
let half_fall_ns = (half_fall - 4.01u) * 1e9
print full_rise_ns full_fall_ns half_rise_ns half_fall_ns
.endc
.end
