* calroot core_ac: Q of the extracted core between the IP's own bias, level shifter and output follower
.include build/xschem/bias.spice
.include build/xschem/lshift.spice
.include build/xschem/vcmgen.spice
.include build/xschem/outbuf.spice
.option method=gear reltol=1e-4

* supply, power-down and clamp released, mid trim code (1000b)
VDD vdd 0 DC {vdd}
RPD pd 0 2k
RCL clamp 0 2k
VT3 t3s 0 DC {vdd}
RT3 t3s t3 2k
RT2 t2 0 2k
RT1 t1 0 2k
RT0 t0 0 2k

XBIAS pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias
XVCM vcm pd ibv vdd 0 vcmgen
CVCM vcm 0 1p

* input at VCM through 2 kOhm
EVCM vcmb 0 vcm 0 1
VSIG vins vcmb DC 0 AC 1
RIN vins vin 2k

XLS vin u pd ibl vdd 0 lshift
XCORE u v1 v2 ib0 ib1 ib2 ibc clamp vdd 0 core
XOB v2 vout pd ibo vdd 0 outbuf
CLOAD vout 0 2p

* The starting guess is the slow corner's power-up end state, with the core's
* inner nets under their extracted names (xgu_e for xgu.e). Without it ngspice
* finds the bias's zero-current state.
.nodeset v(xbias.ngate)=0.93 v(xbias.ncopy)=0.93 v(xbias.pgate)=1.77
.nodeset v(xbias.source)=0.11 v(xbias.detect_ref)=1.77 v(xbias.start)=0.01
.nodeset v(ib0)=0.96 v(ib1)=0.96 v(ib2)=0.96 v(ibc)=1.53 v(ibl)=1.64 v(ibo)=2.0 v(ibv)=1.65
.nodeset v(xls.fold1)=2.22 v(xls.fold2)=2.22 v(xls.tail)=0.90 v(xls.nbias)=0.88
.nodeset v(xls.mirror)=0.93 v(xls.pcasc)=1.02 v(xls.replica)=1.82
.nodeset v(xvcm.expander)=0.93 v(vcm)=1.82 v(vin)=1.82
.nodeset v(u)=0.93 v(v1)=0.93 v(v2)=0.93
.nodeset v(xcore.xgu_e)=1.99 v(xcore.xg1_e)=1.99 v(xcore.xg2_e)=1.99
.nodeset v(xcore.xgu_d)=0.98 v(xcore.xg1_d)=0.98 v(xcore.xg2_d)=0.98
.nodeset v(xcore.xgu_c)=1.99 v(xcore.xg1_c)=1.99 v(xcore.xg2_c)=1.99
.nodeset v(xcore.xgu_nh)=1.01 v(xcore.xg1_nh)=1.01 v(xcore.xg2_nh)=1.01
.nodeset v(xcore.iu)=1.0 v(xcore.i1)=1.0 v(xcore.i2)=1.0 v(xcore.xmir_vcn)=1.25
.nodeset v(xcore.xmir_pu)=1.89 v(xcore.xmir_p1)=1.89

.control
op
let error1 = abs(v(v1) - v(u))
let error2 = abs(v(v2) - v(u))
let u_op_v = v(u)
let ngate_op_v = v(xbias.ngate)
* the bias runs and both state nodes sit at U, or no sweep and no figure
let woken = ngate_op_v gt 0.5 and error1 lt 0.02 and error2 lt 0.02 and u_op_v gt 0.3
if woken
  echo "u_op_v = $&u_op_v"
  echo "ngate_op_v = $&ngate_op_v"
  ac dec 40 1k 30meg
  write core_ac.raw v(vout)
end
.endc
.end
