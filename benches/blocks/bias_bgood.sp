* bias: I0 at which BGOOD rises, as a fraction of its final value
.include build/xschem/bias.spice
.option method=gear reltol=1e-4

VDD vdd 0 DC {vdd} PWL(0 0 2u {vdd})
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
VL ibl vdd -1.2
VV ibv vdd -1.2
VO ibo vdd -1.2

XDUT pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias

* 100 pF on the unit gate slows the start to a ramp of tens of microseconds,
* so the output copies follow it and BGOOD trips at a quasi-static I0.
CSLOW xdut.ngate 0 100p
.save i(V0) v(bgood) v(vdd)

.control
tran 20n 150u
let i0 = -i(V0)
meas tran i0_fin find i0 at=149u
meas tran vdd_fin find v(vdd) at=149u
let half = vdd_fin/2
meas tran i0_trip find i0 when v(bgood)=half rise=1 from=10u
let bgood_trip = i0_trip/i0_fin
echo "bgood_trip = $&bgood_trip"
.endc
.end
