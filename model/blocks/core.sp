* model block: the core with U, V1 and V2 held by sources, clamp open, on the IP's bias
VU u 0 DC @VOP@ AC 0
VV1 v1 0 DC @VOP@ AC 0
VV2 v2 0 DC @VOP@ AC 0
RCL clamp 0 2k
XCORE u v1 v2 ib0 ib1 ib2 ibc clamp vdd 0 core

* the other bias outputs into their loads' usual levels
VLL ibl 0 DC 1.64
VLO ibo 0 DC 2.0

.nodeset v(xcore.xgu_e)=1.99 v(xcore.xg1_e)=1.99 v(xcore.xg2_e)=1.99
.nodeset v(xcore.xgu_d)=0.98 v(xcore.xg1_d)=0.98 v(xcore.xg2_d)=0.98
.nodeset v(xcore.xgu_c)=1.99 v(xcore.xg1_c)=1.99 v(xcore.xg2_c)=1.99
.nodeset v(xcore.xgu_nh)=1.01 v(xcore.xg1_nh)=1.01 v(xcore.xg2_nh)=1.01
.nodeset v(xcore.iu)=1.0 v(xcore.i1)=1.0 v(xcore.i2)=1.0 v(xcore.xmir_vcn)=1.25
.nodeset v(xcore.xmir_pu)=1.89 v(xcore.xmir_p1)=1.89

.control
op
let i0 = @n.xbias.xmib0.nsg13_hv_nmos[ids]
let woken = v(xbias.ngate) gt 0.5 and i0 gt 0.5e-6
if woken
  wrdata core_op.txt i0 i(vv1) i(vv2)

  * sqrt-domain slopes and the clip of the input cell
  dc vu 0 @VUMAX@ 5m
  write core_dc_u.raw i(vv1) i(vv2)
  dc vv1 @VLO@ @VHI@ 5m
  write core_dc_1.raw i(vv1) i(vv2)
  dc vv2 @VLO@ @VHI@ 5m
  write core_dc_2.raw i(vv1) i(vv2)

  * path poles and node admittances, one source at a time
  alter @vu[acmag] = 1
  ac dec 20 1k 30meg
  write core_ac_u.raw i(vv1) i(vv2)
  alter @vu[acmag] = 0
  alter @vv1[acmag] = 1
  ac dec 20 1k 30meg
  write core_ac_1.raw i(vv1) i(vv2)
  alter @vv1[acmag] = 0
  alter @vv2[acmag] = 1
  ac dec 20 1k 30meg
  write core_ac_2.raw i(vv1) i(vv2)
else
  echo "core: bias did not start"
end
.endc
.end
