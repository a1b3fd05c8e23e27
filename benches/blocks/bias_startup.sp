* bias: start-up from power-down, twice, at mid code
.include build/xschem/bias.spice
.option method=gear reltol=1e-4

* supply, power-down pulses and mid code, all through 2 kOhm
VDD vdd 0 DC {vdd} PWL(0 0 2u {vdd})
VPDS pds 0 PWL(0 0 2u {vdd} 10u {vdd} 10.02u 0 20u 0 20.02u {vdd} 25u {vdd} 25.02u 0)
RPD pds pd 2k
VT3S t3s 0 PWL(0 0 2u {vdd})
RT3 t3s t3 2k
RT2 t2 0 2k
RT1 t1 0 2k
RT0 t0 0 2k

* consumers: the core near 1.5 V, the other blocks near VDD - 1.2 V on their own supply
VLOAD vload 0 DC {vdd-1.2} PWL(0 0 2u {vdd-1.2})
V0 ib0 0 1.5
V1 ib1 0 1.5
V2 ib2 0 1.5
VC ibc vload 0
VL ibl vload 0
VV ibv vload 0
VO ibo vload 0

XDUT pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias
.save i(VDD) i(V0) i(VO) v(bgood) v(vdd)

.control
tran 10n 35u
let i0 = -i(V0)

* final values and copy spread
meas tran i0_fin find i0 at=19.5u
meas tran ibo_fin find i(VO) at=19.5u
meas tran iown find i(VDD) at=19.5u
meas tran ipd find i(VDD) at=9.9u
meas tran ipd2 find i(VDD) at=24.9u
meas tran i0_pd find i0 at=24.9u
meas tran bg_pd find v(bgood) at=24.9u

* start-up after each release
let lo = 0.9*i0_fin
meas tran t_start when i0=lo rise=1 from=10u
meas tran t_start2 when i0=lo rise=1 from=25u
meas tran i0_peak max i0 from=10u to=20u
meas tran i0_peak2 max i0 from=25u to=35u
meas tran vdd_fin find v(vdd) at=19.5u
let half = vdd_fin/2
meas tran t_bgood when v(bgood)=half rise=1 from=10u

let i0_ua = 1e6*i0_fin
let copy_spread_pct = 100*(-ibo_fin/i0_fin - 1)
let iown_ua = -1e6*iown
let ipd_ua = -1e6*ipd
let ipd2_ua = -1e6*ipd2
let i0_pd_ua = 1e6*i0_pd
let startup_us = 1e6*(t_start - 10.02u)
let startup2_us = 1e6*(t_start2 - 25.02u)
let bgood_us = 1e6*(t_bgood - 10.02u)
let peak_ratio = max(i0_peak, i0_peak2)/i0_fin
echo "i0_ua = $&i0_ua"
echo "ibo_error_pct = $&copy_spread_pct"
echo "iown_ua = $&iown_ua"
echo "ipd_ua = $&ipd_ua"
echo "ipd2_ua = $&ipd2_ua"
echo "i0_pd_ua = $&i0_pd_ua"
echo "bgood_pd_v = $&bg_pd"
echo "startup_us = $&startup_us"
echo "startup2_us = $&startup2_us"
echo "bgood_us = $&bgood_us"
echo "peak_ratio = $&peak_ratio"
.endc
.end
