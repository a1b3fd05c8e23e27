* calroot eloop: damping of the loop that holds each cell's E node, from a small
* AC current into the core's IB ports of the woken IP, mid trim code
.param code=8 inj0=0 inj1=0 inj2=0
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* The IP's top level with a test current source on each IB net; the core
* is flat once drawn, so the current goes in at its ports.
.subckt calroot_eloop VDD VDDD VSS VIN VCM VOUT EN CLK TRIM3 TRIM2 TRIM1 TRIM0 READY
XSEQ CLK ENS BGOODL CLAMPN RDY VSW VSS sequencer
XSUP EN CLAMPN RDY DROP ENS PDL CLAMPL READY VSW VDDD VSS seqsupply
XWATCH VDD EN DROP VDDD VSS vddwatch
XHPD PDL PD PDB VDDD VDD VSS hvshift
XHCL CLAMPL CLAMP CLAMPB VDDD VDD VSS hvshift
XHT3 TRIM3 T3 T3B VDDD VDD VSS hvshift
XHT2 TRIM2 T2 T2B VDDD VDD VSS hvshift
XHT1 TRIM1 T1 T1B VDDD VDD VSS hvshift
XHT0 TRIM0 T0 T0B VDDD VDD VSS hvshift
XLBG BGOOD BGOODL VDDD VSS lvshift
XBIAS PD T3 T2 T1 T0 IB0 IB1 IB2 IBC IBL IBV IBO BGOOD VDD VSS bias
XLS VIN U PD IBL VDD VSS lshift
XCORE U V1 V2 IB0 IB1 IB2 IBC CLAMP VDD VSS core
XOB V2 VOUT PD IBO VDD VSS outbuf
XVCM VCM PD IBV VDD VSS vcmgen
IINJ0 VSS IB0 DC 0 AC {inj0}
IINJ1 VSS IB1 DC 0 AC {inj1}
IINJ2 VSS IB2 DC 0 AC {inj2}
.ends calroot_eloop

.include spice/core.spice
.include benches/logic_woken.inc
.include build/op_guess/op_guess.inc

* supplies, enable, clock held low, trim and input as in the harness
VDD vdd 0 DC {vdd}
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
RIN vcmb vin 2k
XDUT vdd vddd 0 vin vcm vout en clk t3 t2 t1 t0 ready calroot_eloop
CLOAD vout 0 2p
CVCM vcm 0 1p
.option method=gear reltol=1e-4

.control
foreach port 0 1 2
  alterparam inj{$port} = 1
  if $port > 0
    alterparam inj0 = 0
  end
  if $port > 1
    alterparam inj1 = 0
  end
  reset
  op
  let woken = v(xdut.bgood) gt 0.5*v(vdd) and v(xdut.pd) lt 0.3 and v(xdut.clamp) lt 0.3
  let settled = abs(v(xdut.v1) - v(xdut.u)) lt 0.02 and abs(v(xdut.v2) - v(xdut.u)) lt 0.02
  if woken and settled
    ac dec 40 10k 300meg
    write eloop_{$port}.raw v(xdut.ib{$port})
  else
    echo "port IB$port: operating point refused"
  end
end
.endc
.end
