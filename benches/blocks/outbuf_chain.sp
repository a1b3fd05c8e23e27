* outbuf behind lshift: DC transparency, headroom and THD at 300 mVpp, 20 kHz
.include build/xschem/bias.spice
.include build/xschem/vcmgen.spice
.include build/xschem/lshift.spice
.include build/xschem/outbuf.spice
.option method=gear reltol=1e-5

VDD vdd 0 DC {vdd} PWL(0 0 2u {vdd})
VDDO vddo 0 DC {vdd} PWL(0 0 2u {vdd})
RPD pd 0 2k
VT3S t3s 0 PWL(0 0 2u {vdd})
RT3 t3s t3 2k
RT2 t2 0 2k
RT1 t1 0 2k
RT0 t0 0 2k
V0 ib0 0 1.5
V1 ib1 0 1.5
V2 ib2 0 1.5
VC ibc vdd -1.2
XBIAS pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias
XVCM vcm pd ibv vdd 0 vcmgen
CVCM vcm 0 10p

* the sine rides on VCM and enters through 2 kOhm
VSIG vins vcm DC 0 SIN(0 0.15 20k 20u)
RIN vins vin 2k
XLS vin u pd ibl vdd 0 lshift
CU u 0 0.5p

* V2 taken straight from U, as the filter passes DC and 20 kHz at unity
XDUT u vout pd ibo vddo 0 outbuf
CLOAD vout 0 2p
.save v(u) v(vout) v(vin) v(vdd) v(xls.boost) i(VDDO)

.control
tran 10n 220u 0 10n
meas tran vout_dc find v(vout) at=19u
meas tran vin_dc find v(vin) at=19u
meas tran idd find i(VDDO) at=19u
meas tran vout_max max v(vout) from=20u
meas tran vdd_fin find v(vdd) at=19u
meas tran boost_max max v(xls.boost) from=20u
let offset_mv = 1e3*(vout_dc - vin_dc)
let headroom_v = vdd_fin - vout_max
let i_ua = -1e6*idd
echo "offset_mv = $&offset_mv"
echo "headroom_v = $&headroom_v"
echo "boost_max_v = $&boost_max"
echo "i_ua = $&i_ua"

* harmonics over the last four periods, 20000 points at the 10 ns step
linearize v(u) v(vout)
let n = length(time)
let t = time[n-20001,n-2]
foreach node u vout
  let y = v($node)[n-20001,n-2]
  let y = y - mean(y)
  let p1 = (2*mean(y*cos(2*pi*20k*t)))^2 + (2*mean(y*sin(2*pi*20k*t)))^2
  let ph = 0
  let h = 2
  while h <= 10
    let ph = ph + (2*mean(y*cos(2*pi*h*20k*t)))^2 + (2*mean(y*sin(2*pi*h*20k*t)))^2
    let h = h + 1
  end
  let thd = 10*log10(ph/p1)
  echo "thd_{$node}_db = $&thd"
end
.endc
.end
