* bias: damping of the beta-multiplier loop, from an AC current into the unit gate
.include build/xschem/bias.spice
.option method=gear reltol=1e-4

* supply and trim code, all through 2 kOhm
.param code=8
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
VDD vdd 0 DC {vdd}
RPD pd 0 2k
VT3S t3s 0 DC {bit3*vdd}
VT2S t2s 0 DC {bit2*vdd}
VT1S t1s 0 DC {bit1*vdd}
VT0S t0s 0 DC {bit0*vdd}
RT3 t3s t3 2k
RT2 t2s t2 2k
RT1 t1s t1 2k
RT0 t0s t0 2k

* consumers: the core near 1.5 V, the other blocks near VDD - 1.2 V
V0 ib0 0 1.5
V1 ib1 0 1.5
V2 ib2 0 1.5
VC ibc vdd -1.2
VL ibl vdd -1.2
VV ibv vdd -1.2
VO ibo vdd -1.2

XDUT pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias

* The closed-loop poles are the zeros of 1 - T(s) of this positive-feedback
* loop, so they show in the response of the unit gate to a current into it.
IPROBE 0 xdut.ngate DC 0 AC 1n

* The loop also has a zero-current state, which the guesses steer Newton away from.
.nodeset v(xdut.ngate)=0.93 v(xdut.pgate)=1.77 v(xdut.ncopy)=0.93
.save v(xdut.ngate) i(V0)

.control
op
let i0 = -i(V0)
let i0_ua = 1e6*i0
echo "i0_ua = $&i0_ua"
if i0 gt 1e-6
  ac dec 20 1k 1g
  write bias_loop.raw v(xdut.ngate)
else
  echo "Error: the bias did not start at its operating point (I0 $&i0_ua uA)"
end
.endc
.end
