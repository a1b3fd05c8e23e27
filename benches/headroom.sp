* calroot headroom: vds and vdsat of every core device at VIN = VCM - 150 mV,
* VCM and VCM + 150 mV, from operating points of the woken IP
* runs/headroom.py writes the .save list and a guess from the schematic core,
* and reads the result; the device probes need --schematic.
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include benches/logic_woken.inc
.include build/headroom/op_guess.inc
.include build/headroom/saves.inc
VSIG vins vcmb DC 0
.option method=gear reltol=1e-4

.control
op
let woken = v(vdd) gt 2.9 and v(xdut.bgood) gt 0.5*v(vdd) and v(xdut.clamp) lt 0.3
let settled = abs(v(xdut.v1) - v(xdut.u)) lt 0.1 and abs(v(xdut.v2) - v(xdut.u)) lt 0.1
if woken and settled
  dc VSIG -0.15 0.15 0.15
  write headroom.raw
  echo "points = 3"
else
  echo "operating point refused"
end
.endc
.end
