* calroot trim: the response at every code, at the run's temperature and supply
* and at 27 C and 3.3 V; the post step computes the code from the mid-code
* cut-off at 27 C (f goes as 1/R), checks its two neighbours and reports the
* cut-off at the run's temperature.
* Each code is set by alterparam and reset, so the operating-point guess of
* op_guess.inc follows the code (the guess holds the trim switches' states).
* A code whose operating point has no working filter (gain at 10 kHz off
* unity by more than 10 %) writes no file; the post fails if it needs that code
* (the mid code, the predicted code and its neighbours, or the chosen code).
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include benches/logic_woken.inc
VSIG vins vcmb DC 0 AC 1
.option method=gear reltol=1e-4

.control
op
let clamp_op = v(xdut.clamp)
let pd_op = v(xdut.pd)
let i0_op = abs(@n.xdut.xcore.xgu.xm1a.nsg13_hv_pmos[ids] + @n.xdut.xcore.xgu.xm1b.nsg13_hv_pmos[ids])
let error1 = abs(v(xdut.v1) - v(xdut.u))
let error2 = abs(v(xdut.v2) - v(xdut.u))
let i0_op_ua = 1e6*i0_op
let u_op_v = v(xdut.u)
echo "i0_op_ua = $&i0_op_ua"
echo "u_op_v = $&u_op_v"
let woken = clamp_op lt 0.3 and pd_op lt 0.3 and i0_op gt 1e-6 and error1 lt 0.02 and error2 lt 0.02
if woken
  * every code at the run's conditions, then at 27 C and 3.3 V
  foreach pass 1 2
    set point = run
    if $pass = 2
      set point = nominal
      alterparam vdd = 3.3
      alterparam vddd = 1.2
    end
    foreach trimcode 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      alterparam code = $trimcode
      reset
      if $pass = 2
        option temp=27
      end
      ac dec 40 10k 2meg
      let gain_low = mag(v(vout)[0])
      if gain_low gt 0.9 and gain_low lt 1.1
        write trim_{$point}_{$trimcode}.raw v(vout)
      else
        echo "code $trimcode at $point: no working filter (gain $&gain_low at 10 kHz)"
      end
    end
  end
end
.endc
.end
