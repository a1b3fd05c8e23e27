* model block: OUTBUF from V2 to VOUT with the ADC's 2 pF
VV2 v2 0 DC @VOP@ AC 1
XOB v2 vout pd ibo vdd 0 outbuf
CLOAD vout 0 2p
VLL ibl 0 DC 1.64
VB0 ib0 0 DC 0.96
VB1 ib1 0 DC 0.96
VB2 ib2 0 DC 0.96
VBC ibc 0 DC 1.53

.control
op
let woken = v(xbias.ngate) gt 0.5
if woken
  wrdata outbuf_op.txt v(v2) v(vout)
  dc vv2 @OLO@ @OHI@ 5m
  write outbuf_dc.raw v(vout)
  ac dec 20 1k 30meg
  write outbuf_ac.raw v(vout) i(vv2)
else
  echo "outbuf: bias did not start"
end
.endc
.end
