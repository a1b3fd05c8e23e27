* lshift: charging U and both state capacitors from power-down
.include build/xschem/bias.spice
.include build/xschem/vcmgen.spice
.include build/xschem/lshift.spice
.option method=gear reltol=1e-4
.param cstate=22p

VDD vdd 0 DC {vdd} PWL(0 0 2u {vdd})
VDDL vddl 0 DC {vdd} PWL(0 0 2u {vdd})
VPDS pds 0 PWL(0 0 2u {vdd} 10u {vdd} 10.02u 0)
RPD pds pd 2k
VT3S t3s 0 PWL(0 0 2u {vdd})
RT3 t3s t3 2k
RT2 t2 0 2k
RT1 t1 0 2k
RT0 t0 0 2k
V0 ib0 0 1.5
V1 ib1 0 1.5
V2 ib2 0 1.5
VC ibc vdd -1.2
VO ibo vdd -1.2
XBIAS pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias

* VIN held at VCM through 2 kOhm
XVCM vcm pd ibv vdd 0 vcmgen
RIN vcm vin 2k

XDUT vin u pd ibl vddl 0 lshift

* one expander gate and a switch, then both state capacitors behind the closed clamp
CU u 0 0.5p
RCLAMP u state 2k
CSTATE state 0 {cstate}
.save v(u) v(state) v(vin) v(xdut.replica) i(VDDL)

.control
tran 10n 25u
meas tran u_fin find v(u) at=24.5u
meas tran vin_fin find v(vin) at=24.5u
meas tran rep_fin find v(xdut.replica) at=24.5u
meas tran idd find i(VDDL) at=24.5u
meas tran ipd find i(VDDL) at=9.9u
meas tran u_pd find v(u) at=9.9u
let band = 0.01*u_fin
let lo = u_fin - band
let hi = u_fin + band
meas tran t_lo when v(state)=lo rise=1 from=10u
meas tran state_max max v(state) from=10u to=24.5u
let u_v = u_fin
let settle_us = 1e6*(t_lo - 10.02u)
let overshoot_mv = 1e3*(state_max - u_fin)
let offset_mv = 1e3*(rep_fin - vin_fin)
let i_ua = -1e6*idd
let ipd_ua = -1e6*ipd
echo "u_v = $&u_v"
echo "vin_v = $&vin_fin"
echo "u_pd_v = $&u_pd"
echo "settle_us = $&settle_us"
echo "overshoot_mv = $&overshoot_mv"
echo "offset_mv = $&offset_mv"
echo "i_ua = $&i_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
