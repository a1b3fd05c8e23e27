* calroot supply dips after READY (VDD down to 2.7 V for 5 us, to 0 V for 100 ns, to 0 V for 5 us); sequencer as XSPICE primitives mapped from the flow's netlist
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include build/seq/sequencer_xspice.spice
* The sense amplifier has a supply of its own, so its output holds still while
* VDD dips. It follows VCM through the wake-up and is held from 17 us on.
BTRACK 0 vhold I=1m*(v(vcm) - v(vhold))*(time < 17u)
CHOLD vhold 0 1n
VSIG vins vhold DC 0
.option method=gear reltol=1e-4
.save v(vout) v(ready) v(vdd) v(vddd) v(xdut.bgood) v(xdut.clamp)

.control
* events: start, edge and length of each, a wake-up before the first and a
* READY recovery before each next one
let vdd_level = @vdd[dc]
let vsag = 2.7
let tstop = 80u
let t_sag = 18u
let t_short = 41u
let t_long = 57u
alter @vdd[pwl] = [ 0 0 1u $&vdd_level 18u $&vdd_level 19u $&vsag 24u $&vsag 25u $&vdd_level 41u $&vdd_level 41.1u 0 41.2u 0 41.3u $&vdd_level 57u $&vdd_level 57.1u 0 62.1u 0 62.2u $&vdd_level ]
tran 20n $&tstop 0 50n uic

* settled output over the last 2 us, and each event's own reference: the
* output over the 1 us before it, with the input held since 17 us
let tfinal = tstop - 2u
meas tran vfinal avg v(vout) from=$&tfinal to=$&tstop
meas tran vfinal_max max v(vout) from=$&tfinal to=$&tstop
meas tran vfinal_min min v(vout) from=$&tfinal to=$&tstop
meas tran vddd_level avg v(vddd) from=$&tfinal to=$&tstop
let t_before = t_sag - 1u
meas tran vref_sag avg v(vout) from=$&t_before to=$&t_sag
let t_before = t_short - 1u
meas tran vref_short avg v(vout) from=$&t_before to=$&t_short
let t_before = t_long - 1u
meas tran vref_long avg v(vout) from=$&t_before to=$&t_long
let final_pp_mv = 1000*(vfinal_max - vfinal_min)
let steady = final_pp_mv lt 1
let vddd_half = 0.5*vddd_level
echo "final_pp_mv = $&final_pp_mv"

* output error while READY is high, in each event's window
let ready_high = v(ready) gt vddd_half
let error_sag = 100*abs(v(vout) - vref_sag)*ready_high/0.3
let error_short = 100*abs(v(vout) - vref_short)*ready_high/0.3
let error_long = 100*abs(v(vout) - vref_long)*ready_high/0.3
meas tran ready_short find v(ready) at=$&t_short
meas tran ready_long find v(ready) at=$&t_long
meas tran ready_sag find v(ready) at=$&t_sag
meas tran ready_end find v(ready) at=$&tfinal
meas tran err_wake max error_sag from=0 to=$&t_sag
meas tran err_sag max error_sag from=$&t_sag to=$&t_short
meas tran err_short max error_short from=$&t_short to=$&t_long
meas tran err_long max error_long from=$&t_long to=$&tstop

* READY's fall after each event starts, and its return, as the first such
* time or 1 s when there is none
let low = v(ready) lt vddd_half
let drop_short = vecmin(time + 1 - low*(time ge t_short))
let drop_long = vecmin(time + 1 - low*(time ge t_long))
let drop_sag = vecmin(time + 1 - low*(time ge t_sag))
let back_short = vecmin(time + 1 - (1 - low)*(time gt drop_short))
let back_long = vecmin(time + 1 - (1 - low)*(time gt drop_long))
let back_sag = vecmin(time + 1 - (1 - low)*(time gt drop_sag))

* Each event's figure stands only when READY was high as it started and came
* back before the next one; the last must also end settled with READY high.
if ready_sag gt vddd_half
  echo "wake_error_pct = $&err_wake"
end
if ready_sag gt vddd_half and back_sag lt t_short
  echo "sag_error_pct = $&err_sag"
else
  echo "sag: READY $&ready_sag V at its start, back at $&back_sag s"
end
if ready_short gt vddd_half and back_short lt t_long
  echo "dip_short_error_pct = $&err_short"
else
  echo "short dip: READY $&ready_short V at its start, back at $&back_short s"
end
if ready_long gt vddd_half and ready_end gt vddd_half and steady
  echo "dip_long_error_pct = $&err_long"
else
  echo "long dip: READY $&ready_long V at its start and $&ready_end V at the end, final window $&final_pp_mv mV"
end
if drop_short lt t_long
  let drop_short_ns = 1e9*(drop_short - t_short)
  echo "dip_short_drop_ns = $&drop_short_ns"
end
if drop_long lt tstop
  let drop_long_ns = 1e9*(drop_long - t_long)
  echo "dip_long_drop_ns = $&drop_long_ns"
end
if drop_sag lt t_short
  let drop_sag_ns = 1e9*(drop_sag - t_sag)
  echo "sag_drop_ns = $&drop_sag_ns"
end
if back_short lt t_long
  let back_short_us = 1e6*(back_short - t_short)
  echo "dip_short_ready_us = $&back_short_us"
end
if back_long lt tstop
  let back_long_us = 1e6*(back_long - t_long)
  echo "dip_long_ready_us = $&back_long_us"
end
if back_sag lt t_short
  let back_sag_us = 1e6*(back_sag - t_sag)
  echo "sag_ready_us = $&back_sag_us"
end
.endc
.end
