* calroot supply: active current of VDD and VDDD after READY, over one period
* of the 300 mVpp, 20 kHz input, since the class-A cells follow the signal
.param code=8 clocked=1 amplitude=0 powered=0
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.include spice/core.spice
.include spice/calroot.spice
.include benches/logic_woken.inc
.include build/op_guess/op_guess.inc
.include build/seq/sequencer_cells.spice

* The harness ramps its sources from 0 V, which a transient from the operating
* point would repeat, so this deck holds them at their final values. The IP's
* clock is held low: the woken logic does not use it, and the copy below
* carries the clock's share of the current.
VDD vdd 0 DC {powered*vdd}
VDDD vddd 0 DC {vddd}
VENS ens 0 DC {vddd}
REN ens en 2k
VCLKS clks 0 DC 0
RCLK clks clk 2k
VT3S t3s 0 DC {bit3*vddd}
VT2S t2s 0 DC {bit2*vddd}
VT1S t1s 0 DC {bit1*vddd}
VT0S t0s 0 DC {bit0*vddd}
RT3 t3s t3 2k
RT2 t2s t2 2k
RT1 t1s t1 2k
RT0 t0s t0 2k
EVCM vcmb 0 vcm 0 1
VSIG vins vcmb DC 0 SIN(0 {amplitude} 20k 0)
RIN vins vin 2k
XDUT vdd vddd 0 vin vcm vout en clk t3 t2 t1 t0 ready calroot
CLOAD vout 0 2p
CVCM vcm 0 1p

* The IP runs in its woken state, and a kit-cell copy of the switched supply
* and the flow's sequencer on its own VDDD source gives the sequencer's current
* while it counts, which is above its current after READY, when the counter
* stops. The copy counts only in a first, short run with VDD off: its
* flip-flops need a charge tolerance that would make any run with the analog
* blocks many times slower.
VDDDK vdddk 0 DC {vddd}
VENKS enks 0 DC 0 PWL(0 0 0.5u 0 0.52u {vddd})
RENK enks enk 2k
VCLKKS clkks 0 DC 0 PULSE(0 {clocked*vddd} 1u 20n 20n 30n 100n)
RCLKK clkks clkk 2k
XSUPK enk clampnk rdyk 0 ensk pdlk clamplk readyk vswk vdddk 0 seqsupply
XSEQK clkk ensk vdddk clampnk rdyk vswk 0 sequencer_cells
.option method=gear reltol=1e-4
* The copy's switched rail is off at the operating point and its cells float on
* leakage, where gmin and source stepping both failed; 1 TOhm from every node
* to ground settles them and adds about 1 nA to the currents read here.
.option rshunt=1e12
.save v(vout) v(xdut.u) v(xdut.bgood) v(xdut.clamp) v(vdd) i(vdd) i(vddd) i(vdddk)

.control
* sequencer copy counting
option chgtol=1e-16
tran 20n 3u 0 2n
meas tran idddk avg i(vdddk) from=1.5u to=3u
let seq_ua = -1e6*idddk
set seq_current = "$&seq_ua"

* signal window, with VDD on and the copy's clock stopped
option chgtol=1e-14
alterparam powered = 1
alterparam clocked = 0
alterparam amplitude = 0.15
reset
tran 20n 62u
meas tran idd avg i(vdd) from=12u to=62u
meas tran iddd avg i(vddd) from=12u to=62u
meas tran vout_max max v(vout) from=12u to=62u
meas tran vout_min min v(vout) from=12u to=62u
meas tran bgood_start find v(xdut.bgood) at=0
meas tran clamp_start find v(xdut.clamp) at=0
meas tran vdd_start find v(vdd) at=0
let ivddd_seq_ua = $seq_current
let ivdd_ua = -1e6*idd
let ivddd_ua = -1e6*iddd + ivddd_seq_ua
let iactive_ua = ivdd_ua + ivddd_ua
let swing_mv = 1000*(vout_max - vout_min)
let woken = vdd_start gt 2.9 and bgood_start gt 0.5*vdd_start and clamp_start lt 0.3
if woken and swing_mv gt 250 and ivddd_seq_ua gt 0
  echo "iactive_ua = $&iactive_ua"
  echo "ivdd_ua = $&ivdd_ua"
  echo "ivddd_ua = $&ivddd_ua"
  echo "ivddd_seq_ua = $&ivddd_seq_ua"
  echo "swing_mv = $&swing_mv"
else
  echo "not woken or no signal: vdd $&vdd_start bgood $&bgood_start swing $&swing_mv mV"
end
.endc
.end
