* lshift: closed-loop response and output noise at U
.include build/xschem/bias.spice
.include build/xschem/vcmgen.spice
.include build/xschem/lshift.spice
.param cload=0.5p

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
VO ibo vdd -1.2
XBIAS pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias
XVCM vcm pd ibv vdd 0 vcmgen
CVCM vcm 0 10p

* VIN is a clean source set to VCM, so only lshift and the bias show in the noise
VIN vin 0 DC 1.65 AC 1
XDUT vin u pd ibl vdd 0 lshift
CU u 0 {cload}

* the bias has a zero-current state, so the operating point is steered to the live one
.nodeset v(xbias.ngate)=0.85 v(xbias.ncopy)=0.85 v(xbias.pgate)=2.1 v(xbias.detect_ref)=2.1

.control
op
let vcm_dc = v(vcm)
alter vin dc = vcm_dc
op
let i0_ua = -1e6*i(V0)
let u_v = v(u)
echo "i0_ua = $&i0_ua"
echo "u_v = $&u_v"
ac dec 40 1k 100meg
let g = db(v(u))
meas ac bw when g=-3
meas ac peak max g
let bw_mhz = bw/1e6
echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak"
noise v(u) VIN dec 20 1k 1meg
let noise_uvrms = 1e6*onoise_total
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
