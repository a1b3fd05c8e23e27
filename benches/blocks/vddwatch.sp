vddwatch: DROP on fast VDD falls, none on ripple, power-up, slow sags or enable
.include build/xschem/vddwatch.spice
.option method=gear reltol=1e-4

.param sag={vdd-0.6}

* VDDD first, with EN low
VDDD vddd_source 0 pwl(0 0 1u {vddd})
VMETERD vddd_source vddd 0

* VDD steps, one a line: power-up, 100 ns fall with EN low, slow sag,
* 0.6 V in 1 us, 100 ns fall to 0 V
VBASE base 0 pwl(0 0 10u 0 11u {vdd}
+ 42u {vdd} 42.1u 0 43u 0 44u {vdd}
+ 130u {vdd} 230u {sag} 240u {vdd}
+ 260u {vdd} 261u {sag} 266u {sag} 267u {vdd}
+ 290u {vdd} 290.1u 0 293u 0 294u {vdd})

* 50 mVpp ripple at 100 kHz, 1 MHz and 10 MHz, whole periods from zero phase
BRIPPLE vdd_source base V = 0.025*sin(2*pi*100k*(time-70u))*u(time-70u)*u(110u-time)
+ + 0.025*sin(2*pi*1e6*(time-110u))*u(time-110u)*u(115u-time)
+ + 0.025*sin(2*pi*1e7*(time-115u))*u(time-115u)*u(117u-time)
VMETERA vdd_source vdd 0

* enable through 2 kOhm with 20 ns edges: on at 2 us, off 40 to 56 us
VENS ens 0 pwl(0 0 2u 0 2.02u {vddd} 40u {vddd} 40.02u 0 56u 0 56.02u {vddd})
REN ens en 2k

XDUT vdd en drop vddd 0 vddwatch

* the sequencer's enable gate as load
CDROP drop 0 10f
XMPGATE dropb drop vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMNGATE dropb drop 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1

BHIGH high 0 V = u(v(drop) - {vddd/2})
.csparam supply={vdd} logic={vddd}

.control
save v(vdd) v(drop) v(en) v(high) i(vmeterd) i(vmetera) v(xdut.sense) v(xdut.psense) v(xdut.trip)
tran 0.2n 300u 0 2n
let half = logic / 2

* 100 ns fall to 0 V
meas tran dip_delay trig at=290u targ v(drop) val=$&half td=290u rise=1
let drop_dip_ns = dip_delay * 1e9

* 0.6 V in 1 us
meas tran vdd_at_trip find v(vdd) when v(drop)=$&half rise=1 from=260u to=262u
let drop_sag_mv = (supply - vdd_at_trip) * 1e3

* no-trip cases: power-up, ripple, slow sag
meas tran powerup_max max v(drop) from=10u to=30u
meas tran ripple_peak max v(drop) from=70u to=125u
meas tran sag_max max v(drop) from=130u to=255u
let worst = powerup_max
if ripple_peak > worst
  let worst = ripple_peak
end
if sag_max > worst
  let worst = sag_max
end
let ripple_max_pct = worst / logic * 100

* EN low, including a fall to 0 V, then EN rising
meas tran disabled_max max v(drop) from=40.1u to=56u
let disabled_max_pct = disabled_max / logic * 100
meas tran glitch_time integ v(high) from=56u to=70u
let enable_glitch_ns = glitch_time * 1e9

* supply current, enabled and disabled
meas tran iddd_on avg i(vmeterd) from=30u to=40u
meas tran idd_on avg i(vmetera) from=30u to=40u
let iactive_ua = (iddd_on + idd_on) * 1e6
meas tran iddd_off avg i(vmeterd) from=50u to=56u
meas tran idd_off avg i(vmetera) from=50u to=56u
let ioff_na = (iddd_off + idd_off) * 1e9

print drop_dip_ns drop_sag_mv ripple_max_pct disabled_max_pct enable_glitch_ns iactive_ua ioff_na
.endc
.end
