* bias: I0 at trim codes 0, 8 and 15, and at both supply ends
.include build/xschem/bias.spice
.option method=gear reltol=1e-4
.param b3=1 b2=0 b1=0 b0=0 supply={vdd}

VDD vdd 0 DC {supply} PWL(0 0 2u {supply})
RPD pd 0 2k
VT3S t3s 0 PWL(0 0 2u {b3*supply})
VT2S t2s 0 PWL(0 0 2u {b2*supply})
VT1S t1s 0 PWL(0 0 2u {b1*supply})
VT0S t0s 0 PWL(0 0 2u {b0*supply})
RT3 t3s t3 2k
RT2 t2s t2 2k
RT1 t1s t1 2k
RT0 t0s t0 2k

V0 ib0 0 1.5
V1 ib1 0 1.5
V2 ib2 0 1.5
VC ibc vdd -1.2
VL ibl vdd -1.2
VV ibv vdd -1.2
VO ibo vdd -1.2

XDUT pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias
.save i(V0)

.control
tran 20n 10u
meas tran i8 find i(V0) at=9.9u
set i8 = $&i8
alterparam b3=0
reset
tran 20n 10u
meas tran i0c find i(V0) at=9.9u
set i0c = $&i0c
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 20n 10u
meas tran i15 find i(V0) at=9.9u
set i15 = $&i15

* mid code at both supply ends
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam supply=3.0
reset
tran 20n 10u
meas tran i8_lo find i(V0) at=9.9u
set i8_lo = $&i8_lo
alterparam supply=3.6
reset
tran 20n 10u
meas tran i8_hi find i(V0) at=9.9u
set i8_hi = $&i8_hi

let i0_code8_ua = -1e6*$i8
let i0_code0_ua = -1e6*$i0c
let i0_code15_ua = -1e6*$i15
let supply_pct = 100*($i8_hi - $i8_lo)/$i8
echo "i0_code0_ua = $&i0_code0_ua"
echo "i0_code8_ua = $&i0_code8_ua"
echo "i0_code15_ua = $&i0_code15_ua"
echo "i0_supply_pct = $&supply_pct"
.endc
.end
