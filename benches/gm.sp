* calroot gm: the geometric-mean cell on the real bias, I0 over g at the point where Ix = I0
* VX ramps slowly after power-up; IOUT flows into the mirrors' input level (0.93 V)
.param tramp=1u
.include build/xschem/gm_cell.spice
VDD vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
VPDS pds 0 DC 0 PWL(0 {vdd} 2u {vdd} 2.02u 0)
RPD pds pd 2k
VT3S t3s 0 DC {vdd} PWL(0 0 {tramp} {vdd})
RT3 t3s t3 2k
XBIAS pd t3 0 0 0 ib0 vdd vdd vdd vdd vdd vdd bgood vdd 0 bias
VXS vxs 0 DC 0.85 PWL(0 0.6 10u 0.6 70u 1.2)
RX vxs vx 2k
VIO iout 0 0.93
XGM vx ib0 iout vdd 0 gm_cell
.option method=gear reltol=1e-4
.save v(vx) i(vio) @n.xgm.xm1a.nsg13_hv_pmos[ids] @n.xgm.xm1b.nsg13_hv_pmos[ids]

.control
tran 20n 70u uic
let iout = i(vio)
let i0 = abs(@n.xgm.xm1a.nsg13_hv_pmos[ids] + @n.xgm.xm1b.nsg13_hv_pmos[ids])
let excess = iout - i0
let g = deriv(iout)/deriv(v(vx))
meas tran t_rest when excess=0 cross=1 from=11u
meas tran i0_rest find i0 at=t_rest
meas tran g_rest find g at=t_rest
meas tran vx_rest find v(vx) at=t_rest
let i0_ua = 1e6*i0_rest
let g_us = 1e6*g_rest
let vov_v = i0_rest/g_rest
echo "i0_ua = $&i0_ua"
echo "g_us = $&g_us"
echo "vov_v = $&vov_v"
echo "vx_rest_v = $&vx_rest"
.endc
.end
