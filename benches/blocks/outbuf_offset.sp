* outbuf against the lshift replica: DC offsets of one mismatch sample
.include build/xschem/bias.spice
.include build/xschem/lshift.spice
.include build/xschem/outbuf.spice

VDD vdd 0 DC {vdd}
RPD pd 0 2k
VT3 t3 0 DC {vdd}
RT2 t2 0 2k
RT1 t1 0 2k
RT0 t0 0 2k
V0 ib0 0 1.5
V1 ib1 0 1.5
V2 ib2 0 1.5
VC ibc vdd -1.2
VV ibv vdd -1.2
XBIAS pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias

* V2 taken straight from U, as the filter is transparent at DC
VIN vin 0 DC 1.65
XLS vin u pd ibl vdd 0 lshift
XDUT u vout pd ibo vdd 0 outbuf
CLOAD vout 0 2p

.nodeset v(xbias.ngate)=0.85 v(xbias.ncopy)=0.85 v(xbias.pgate)=2.1 v(xbias.detect_ref)=2.1 v(u)=0.85 v(vout)=1.65

.control
op
let i0_ua = -1e6*i(V0)
let lshift_offset_mv = 1e3*(v(xls.replica) - v(vin))
let outbuf_offset_mv = 1e3*(v(vout) - v(xls.replica))
let chain_offset_mv = 1e3*(v(vout) - v(vin))
echo "i0_ua = $&i0_ua"
echo "lshift_offset_mv = $&lshift_offset_mv"
echo "outbuf_offset_mv = $&outbuf_offset_mv"
echo "chain_offset_mv = $&chain_offset_mv"
.endc
.end
