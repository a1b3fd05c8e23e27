sequencer wake-up on kit cells: PD, CLAMP and READY after EN, and VDDD current in power-down
* The cells' nodes hold only sub-fC charges, so the step control needs the tight chgtol and
* trtol to follow the flops (with the defaults a master latch can land wrong). The 2 ns step
* limit avoids "timestep too small" at the clock edges at the slow corner.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/seq/sequencer.spice
.option method=gear trtol=1 chgtol=1e-16

VDDD vddd 0 pwl(0 0 1u {vddd})
VCLK clk_src 0 pulse(0 {vddd} 0.5u 20n 20n 30n 100n)
RCLK clk_src clk 2k
VEN en_src 0 pwl(0 0 3.03u 0 3.05u {vddd})
REN en_src en 2k
VBG bgood 0 pwl(0 0 5u 0 5.02u {vddd})

xseq clk en bgood pd clamp ready vddd 0 sequencer
cclk clk 0 10f
cen en 0 10f
cpd pd 0 5f
cclamp clamp 0 5f
cready ready 0 5f

.save v(en) v(pd) v(clamp) v(ready) i(vddd)
.tran 2n 22u
.meas tran t_en when v(en)='vddd/2' rise=1
.meas tran t_pd when v(pd)='vddd/2' fall=1 td=2u
.meas tran t_clamp when v(clamp)='vddd/2' fall=1 td=2u
.meas tran t_ready when v(ready)='vddd/2' rise=1 td=2u
.meas tran pd_ns param='(t_pd - t_en) * 1e9'
.meas tran clamp_us param='(t_clamp - t_en) * 1e6'
.meas tran ready_us param='(t_ready - t_en) * 1e6'
.meas tran pd_min min v(pd) from=1.5u to=2.9u
.meas tran clamp_min min v(clamp) from=1.5u to=2.9u
.meas tran ready_max max v(ready) from=1.5u to=2.9u
.meas tran ivddd_pd avg i(vddd) from=1.5u to=2.9u
.meas tran ivddd_pd_na param='-ivddd_pd * 1e9'
.meas tran ivddd_run avg i(vddd) from=10u to=16u
.meas tran ivddd_run_ua param='-ivddd_run * 1e6'
.end
