* model reference: VIN to VOUT of the signal path on transistors (LSHIFT, core, OUTBUF)
VSIG vins vcmb DC 0 AC 1
EVCM vcmb 0 vcm 0 1
RIN vins vin 2k

XLS vin u pd ibl vdd 0 lshift
XCORE u v1 v2 ib0 ib1 ib2 ibc clamp vdd 0 core
RCL clamp 0 2k
XOB v2 vout pd ibo vdd 0 outbuf
CLOAD vout 0 2p

.nodeset v(xls.fold1)=2.22 v(xls.fold2)=2.22 v(xls.tail)=0.90 v(xls.nbias)=0.88
.nodeset v(xls.mirror)=0.93 v(xls.pcasc)=1.02 v(xls.replica)=1.82 v(vin)=1.82
.nodeset v(u)=0.93 v(v1)=0.93 v(v2)=0.93
.nodeset v(xcore.xgu_e)=1.99 v(xcore.xg1_e)=1.99 v(xcore.xg2_e)=1.99
.nodeset v(xcore.xgu_d)=0.98 v(xcore.xg1_d)=0.98 v(xcore.xg2_d)=0.98
.nodeset v(xcore.xgu_c)=1.99 v(xcore.xg1_c)=1.99 v(xcore.xg2_c)=1.99
.nodeset v(xcore.xgu_nh)=1.01 v(xcore.xg1_nh)=1.01 v(xcore.xg2_nh)=1.01
.nodeset v(xcore.iu)=1.0 v(xcore.i1)=1.0 v(xcore.i2)=1.0 v(xcore.xmir_vcn)=1.25
.nodeset v(xcore.xmir_pu)=1.89 v(xcore.xmir_p1)=1.89

.control
op
let u_op = v(u)
let error1 = abs(v(v1) - v(u))
let error2 = abs(v(v2) - v(u))
let woken = v(xbias.ngate) gt 0.5 and error1 lt 0.02 and error2 lt 0.02 and u_op gt 0.3
if woken
  wrdata path_op.txt v(vcm) v(vin) v(u) v(v1) v(v2) v(vout)
  ac dec 40 1k 30meg
  write path_ac.raw v(vout)
else
  echo "path: no woken operating point"
end
.endc
.end
