* calroot trim: the trim code at 27 C and 3.3 V, then the cut-off at the run's temperature and supply
* calmeas picks the codes between sweeps: trim-plan writes them to a raw file
* that load reads back. Each code is set by alterparam and reset, so the
* operating-point guess of op_guess.inc follows the code.
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include benches/logic_woken.inc
.include build/op_guess/op_guess.inc
VSIG vins vcmb DC 0 AC 1
* Newton needs more than its default 100 steps from the slow-corner guess at
* ff with worst-case passives, 3.6 V and 27 C.
.option method=gear reltol=1e-4 itl1=500
.save v(vout) v(xdut.clamp) v(xdut.pd) v(xdut.u) v(xdut.v1) v(xdut.v2) @n.xdut.xbias.xmib0.nsg13_hv_nmos[ids]

.control
* run's supplies, kept for the last sweep
let run_vdd = @vdd[dc]
let run_vddd = @vddd[dc]
set run_vdd = "$&run_vdd"
set run_vddd = "$&run_vddd"

* mid code, then the predicted code and its neighbours, both at 27 C and 3.3 V,
* then the chosen code at the run's conditions
alterparam vdd = 3.3
alterparam vddd = 1.2
set sweep_codes = ( 8 )
foreach stage 1 2 3
  set point = nominal
  if $stage = 3
    set point = run
    alterparam vdd = $run_vdd
    alterparam vddd = $run_vddd
  end

  foreach trimcode $sweep_codes
    alterparam code = $trimcode
    reset
    if $stage lt 3
      option temp=27
    end
    op
    let i0 = @n.xdut.xbias.xmib0.nsg13_hv_nmos[ids]
    let error1 = abs(v(xdut.v1) - v(xdut.u))
    let error2 = abs(v(xdut.v2) - v(xdut.u))
    let woken = v(xdut.clamp) lt 0.3 and v(xdut.pd) lt 0.3 and i0 gt 1e-6 and error1 lt 0.02 and error2 lt 0.02
    if $stage = 3
      let i0_op_ua = 1e6*i0
      let u_op_v = v(xdut.u)
      echo "i0_op_ua = $&i0_op_ua"
      echo "u_op_v = $&u_op_v"
    end
    if woken
      ac dec 40 10k 2meg
      write trim_{$point}_{$trimcode}.raw v(vout)
    else
      echo "Error: code $trimcode at the $point conditions does not wake: I0 $&i0, V1 - U $&error1, V2 - U $&error2"
    end
  end

  if $stage = 1
    shell OPENBLAS_NUM_THREADS=1 PYTHONPATH=$ROOT python3 -m calmeas trim-plan --signal vout --next checks
  end
  if $stage = 2
    shell OPENBLAS_NUM_THREADS=1 PYTHONPATH=$ROOT python3 -m calmeas trim-plan --signal vout --next chosen
  end
  if $stage lt 3
    load trim_plan.raw
    set sweep_codes = ( $&codes )
  end
end
.endc
.end
