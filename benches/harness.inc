* calroot test harness: supplies, drives and load around the whole IP
* Every input comes through 2 kOhm with 20 ns edges, VOUT carries the ADC's 2 pF.
* Sources hold their final value as DC value, so an operating point sees the
* IP powered and enabled. Transients run with uic, so they start unpowered
* from the sources' values at t = 0 and show the supply ramp and start-up.
* Each deck adds the sequencer, as a digital model or as kit cells.

.include spice/core.spice
.include spice/calroot.spice

* decks set tramp, ten (EN rises), toff (EN falls) and code
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies
VDD vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
VDDD vddd 0 DC {vddd} PWL(0 0 {tramp} {vddd})

* enable and 10 MHz clock
VENS ens 0 DC {vddd} PWL(0 0 {ten} 0 {ten+20n} {vddd} {toff} {vddd} {toff+20n} 0)
REN ens en 2k
VCLKS clks 0 DC 0 PULSE(0 {vddd} 0 20n 20n 30n 100n)
RCLK clks clk 2k

* static trim code
VT3S t3s 0 DC {bit3*vddd} PWL(0 0 {tramp} {bit3*vddd})
VT2S t2s 0 DC {bit2*vddd} PWL(0 0 {tramp} {bit2*vddd})
VT1S t1s 0 DC {bit1*vddd} PWL(0 0 {tramp} {bit1*vddd})
VT0S t0s 0 DC {bit0*vddd} PWL(0 0 {tramp} {bit0*vddd})
RT3 t3s t3 2k
RT2 t2s t2 2k
RT1 t1s t1 2k
RT0 t0s t0 2k

* input held at VCM by the sense amplifier; each deck adds its VSIG
EVCM vcmb 0 vcm 0 1
RIN vins vin 2k

* device under test and loads
XDUT vdd vddd 0 vin vcm vout en clk t3 t2 t1 t0 ready calroot
CLOAD vout 0 2p
CVCM vcm 0 1p
