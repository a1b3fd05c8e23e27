* vcmgen: VCM from power-down into 10 pF, and the expander current that it implies
.include build/xschem/bias.spice
.include build/xschem/vcmgen.spice
.include build/xschem/lshift.spice
.option method=gear reltol=1e-4

VDD vdd 0 DC {vdd} PWL(0 0 2u {vdd})
VDDV vddv 0 DC {vdd} PWL(0 0 2u {vdd})
VPDS pds 0 PWL(0 0 2u {vdd} 10u {vdd} 10.02u 0)
RPD pds pd 2k
VT3S t3s 0 PWL(0 0 2u {vdd})
RT3 t3s t3 2k
RT2 t2 0 2k
RT1 t1 0 2k
RT0 t0 0 2k
V0 ib0 0 1.5
V1 ib1 0 1.5
V2 ib2 0 1.5
VC ibc vdd -1.2
VO ibo vdd -1.2
XBIAS pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias

XDUT vcm pd ibv vddv 0 vcmgen
CVCM vcm 0 10p

* lshift at VIN = VCM, for U against the expander's VGS at I0
RIN vcm vin 2k
XLS vin u pd ibl vdd 0 lshift
CU u 0 0.5p
.save v(vcm) v(u) v(xbias.ngate) i(VDDV)

.control
tran 10n 25u
meas tran vcm_fin find v(vcm) at=24.5u
meas tran u_fin find v(u) at=24.5u
meas tran vgs_fin find v(xbias.ngate) at=24.5u
meas tran idd find i(VDDV) at=24.5u
meas tran ipd find i(VDDV) at=9.9u
let lo = 0.99*vcm_fin
meas tran t_lo when v(vcm)=lo rise=1 from=10u
let settle_us = 1e6*(t_lo - 10.02u)
let u_error_mv = 1e3*(u_fin - vgs_fin)
let i_ua = -1e6*idd
let ipd_ua = -1e6*ipd
echo "vcm_v = $&vcm_fin"
echo "settle_us = $&settle_us"
echo "u_error_mv = $&u_error_mv"
echo "i_ua = $&i_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
