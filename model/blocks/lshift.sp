* model block: LSHIFT from VIN to U, loaded by the core's input with V1 and V2 held
VSIG vins vcmb DC 0 AC 1
EVCM vcmb 0 vcm 0 1
RIN vins vin 2k

XLS vin u pd ibl vdd 0 lshift
VV1 v1 0 DC @VOP@
VV2 v2 0 DC @VOP@
RCL clamp 0 2k
XCORE u v1 v2 ib0 ib1 ib2 ibc clamp vdd 0 core
VLO ibo 0 DC 2.0

.nodeset v(xls.fold1)=2.22 v(xls.fold2)=2.22 v(xls.tail)=0.90 v(xls.nbias)=0.88
.nodeset v(xls.mirror)=0.93 v(xls.pcasc)=1.02 v(xls.replica)=1.82 v(vin)=1.82 v(u)=0.93
.nodeset v(xcore.xgu_e)=1.99 v(xcore.xg1_e)=1.99 v(xcore.xg2_e)=1.99
.nodeset v(xcore.xgu_d)=0.98 v(xcore.xg1_d)=0.98 v(xcore.xg2_d)=0.98

.control
op
let woken = v(xbias.ngate) gt 0.5 and v(u) gt 0.3
if woken
  wrdata lshift_op.txt v(vcm) v(vin) v(u)
  dc vsig -1.4 1.4 5m
  write lshift_dc.raw v(vin) v(u)
  ac dec 20 1k 30meg
  write lshift_ac.raw v(vin) v(u)
else
  echo "lshift: no operating point"
end
.endc
.end
