* bias: BGOOD against a slow VDD ramp down and up, then a 100 ns fall to 0 V
.include build/xschem/bias.spice
.option method=gear reltol=1e-4

* supply: power-down until 10 us, slow ramp down and back, then the fast fall
.param code=8 vlow=2.2
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
VDD vdd 0 PWL(0 0 2u {vdd} 30u {vdd} 230u {vlow} 240u {vlow} 440u {vdd} 460u {vdd} 460.1u 0 470u 0)
VPDS pds 0 PWL(0 0 2u {vdd} 10u {vdd} 10.02u 0)
RPD pds pd 2k

* trim pins come from shifters on VDD, so they follow it
ET3 t3s 0 vdd 0 {bit3}
ET2 t2s 0 vdd 0 {bit2}
ET1 t1s 0 vdd 0 {bit1}
ET0 t0s 0 vdd 0 {bit0}
RT3 t3s t3 2k
RT2 t2s t2 2k
RT1 t1s t1 2k
RT0 t0s t0 2k

* consumers held near VDD, so the power-down pull-ups carry nothing
V0 vdd ib0 0.3
V1 vdd ib1 0.3
V2 vdd ib2 0.3
VC vdd ibc 1.2
VL vdd ibl 1.2
VV vdd ibv 1.2
VO vdd ibo 1.2

XDUT pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias

* the lvshift input that BGOOD drives in the IP
CBG bgood 0 5f
.save v(bgood) v(vdd) i(VDD)

.control
tran 10n 470u

* whole bias current in power-down and running
meas tran ipd find i(VDD) at=9.5u
meas tran irun find i(VDD) at=29u

* slow trips, BGOOD crossing half of VDD
let margin = v(bgood) - 0.5*v(vdd)
meas tran t_fall when margin=0 fall=1 from=30u to=240u
meas tran t_rise when margin=0 rise=1 from=230u to=440u
meas tran trip_fall_v find v(vdd) when margin=0 fall=1 from=30u to=240u
meas tran trip_rise_v find v(vdd) when margin=0 rise=1 from=230u to=440u

* fast fall: BGOOD below half of VDD, and below 0.6 V
meas tran t_cross when margin=0 fall=1 from=460u
meas tran t_low when v(bgood)=0.6 fall=1 from=460u
let bgood_trip_ns = 1e9*(t_cross - 460u)
let bgood_fall_ns = 1e9*(t_low - 460u)
let ibias_pd_na = -1e9*ipd
let ibias_ua = -1e6*irun
let hysteresis_mv = 1e3*(trip_rise_v - trip_fall_v)
echo "trip_fall_v = $&trip_fall_v"
echo "trip_rise_v = $&trip_rise_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "bgood_trip_ns = $&bgood_trip_ns"
echo "bgood_fall_ns = $&bgood_fall_ns"
echo "ibias_ua = $&ibias_ua"
echo "ibias_pd_na = $&ibias_pd_na"
.endc
.end
