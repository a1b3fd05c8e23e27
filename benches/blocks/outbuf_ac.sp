* outbuf: gain, bandwidth, input capacitance and output noise
.include build/xschem/bias.spice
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
VL ibl vdd -1.2
VV ibv vdd -1.2
XBIAS pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias

* V2 at the state node's DC level, which equals the expander's VGS at I0
EV2 v2dc 0 xbias.ngate 0 1
RV2 v2dc v2f 1g
CV2 v2f 0 1
VAC v2 v2f DC 0 AC 1
XDUT v2 vout pd ibo vdd 0 outbuf
CLOAD vout 0 2p

.nodeset v(xbias.ngate)=0.85 v(xbias.ncopy)=0.85 v(xbias.pgate)=2.1 v(xbias.detect_ref)=2.1

.control
op
let vout_v = v(vout)
let vsg_v = v(vout) - v(v2)
echo "vout_v = $&vout_v"
echo "vsg_v = $&vsg_v"
ac dec 40 1k 1g
let g = db(v(vout))
meas ac gain_db find g at=1k
meas ac bw when g=-3
let cin = -imag(i(VAC))/(2*pi*frequency)
meas ac cin_10k find cin at=10k
let bw_mhz = bw/1e6
let cin_ff = 1e15*cin_10k
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
echo "cin_ff = $&cin_ff"
noise v(vout) VAC dec 20 1k 1meg
let noise_uvrms = 1e6*onoise_total
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
