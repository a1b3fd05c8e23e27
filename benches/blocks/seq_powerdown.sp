sequencer in power-down: VDDD current with EN low and CLK running
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/seq/sequencer.spice
.option method=gear trtol=1 chgtol=1e-16

VDDD vddd 0 pwl(0 0 1u {vddd})
VCLK clk_src 0 pulse(0 {vddd} 0.5u 20n 20n 30n 100n)
RCLK clk_src clk 2k
VEN en 0 0
VBG bgood 0 pwl(0 0 1u {vddd})

xseq clk en bgood pd clamp ready vddd 0 sequencer
cclk clk 0 10f
cpd pd 0 5f
cclamp clamp 0 5f
cready ready 0 5f

.tran 5n 4u
.meas tran ivddd avg i(vddd) from=2u to=4u
.meas tran ivddd_na param='-ivddd * 1e9'
.meas tran pd_min min v(pd) from=2u to=4u
.meas tran clamp_min min v(clamp) from=2u to=4u
.meas tran ready_max max v(ready) from=2u to=4u
.end
