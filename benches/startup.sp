* calroot startup: I0 into the input geometric-mean cell 10 us after EN rises from power-down; sequencer as XSPICE primitives mapped from the flow's netlist
* I0 is read at the bias's output copy, since the core is flat once drawn.
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include build/seq/sequencer_xspice.spice
VSIG vins vcmb DC 0
.option method=gear reltol=1e-4
.save v(en) @n.xdut.xbias.xmib0.nsg13_hv_nmos[ids]

.control
tran 20n 12.1u uic
meas tran t_en when v(en)=0.6 rise=1
let i0 = @n.xdut.xbias.xmib0.nsg13_hv_nmos[ids]
meas tran i0_at find i0 at=12u
meas tran i0_off find i0 at=1.9u
let i0_ua = 1e6*abs(i0_at)
let i0_off_ua = 1e6*abs(i0_off)
if t_en lt 2.1u
  echo "i0_ua = $&i0_ua"
  echo "i0_off_ua = $&i0_off_ua"
end
.endc
.end
