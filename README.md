# calroot

calroot is a second-order Butterworth lowpass hard macro for IHP SG13G2 with a
200 kHz cut-off. It is the anti-alias filter ahead of a motor-drive
current-sense ADC, so it is DC-coupled with unity gain, and it has power-down,
a counted wake-up and a READY flag. The filter works in the square-root
domain: each state is a voltage on a grounded 10 pF capacitor, fed by sums of
geometric-mean currents sqrt(I0 Ix) that are linear in the gate voltages of
MOS square-law expanders.

## How it works

```
             VDD 3.0 to 3.6 V                                   VDDD 1.08 to 1.32 V
 VIN --2k--> LSHIFT --U--> GM_u --+                   EN, CLK --> SEQUENCER --+--> PD, CLAMP
             OTA and       GM_1 <-|-- V1 <--+                                 |    (HVSHIFT up to VDD)
             replica       GM_2 <-|-- V2 <--|--+--> OUTBUF --> VOUT (2 pF)   +<-- BGOOD
             follower       |     |         |  |    pMOS follower                 (LVSHIFT down)
                            +--> MIRRORS --> C1, C2 (10 pF, cap_cmim)
 VCM <------ VCMGEN         BIAS: beta-multiplier on rppd, TRIM[3:0], BGOOD --> I0 to every block
```

The core solves the observable canonical form

    C dV1/dt = a g (U - V2),   C dV2/dt = b g (V1 - V2),   VOUT follows V2

with g = sqrt(I0 beta) = w0 C = 12.6 uS and a = 12/17, b = 24/17, so that
ab = 1 within 0.4 % and Q = sqrt(a/b) = 0.707 exactly. Each geometric-mean cell
has an nMOS expander (Ix = beta (Vx - VT)^2) and a stacked pMOS translinear
loop, each well tied to its source, whose output is sqrt(I0 Ix) = g (Vx - VT);
the threshold and I0 cancel in the differences at V1 and V2. The constant-gm
bias makes I0 beta go as 1/R^2, so the cut-off goes as 1/(RC), and the 4-bit
trim sets R to 24 + code units (mid code 1000b). LSHIFT shifts VIN down by a
replica of the output follower's VGS, so VOUT equals VIN at DC.

| pin | level | function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | analog supply and ground |
| VDDD | 1.08 to 1.32 V | sequencer supply |
| VIN | VCM +/- 150 mV | input, 300 mVpp full scale |
| VCM | 1.65 V at typical | input common mode for the sense amplifier |
| VOUT | VIN at DC | drives the ADC's 2 pF |
| EN, CLK | VDDD | enable (low is power-down), 10 MHz clock |
| TRIM[3:0] | VDDD, static | cut-off trim |
| READY | VDDD | output settled |

EN must be low while VDDD ramps, because the macro has no power-on reset of
its own. After EN rises, the bias starts at once, the clamp on both state
nodes opens after 80 clock cycles once BGOOD is high, and READY rises after
170 cycles.

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff
help`). It runs every bench of `signoff/calroot.toml` at the corners and
mismatch samples of the locked limits and judges each figure. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list in `signoff/pending`, which CI prints.

## Using it

The PDK is read from `$PDK_ROOT` (`/opt/pdk`), and the tools (ngspice, xschem,
Yosys, Icarus Verilog and `signoff`) are those of the machine image.

| command | does |
|---|---|
| `make sim` | builds everything and runs the main job, the `ac` bench at typical, printing `f3db_khz` and `q` |
| `make check` | the tests of the measurement code |
| `make test` | builds everything, runs the tests, then `signoff run` on each configuration in `signoff/`; `.ci/run` calls it |

Leaf cells are xschem schematics in `xschem/`; `spice/core.spice` and
`spice/calroot.spice` are written by hand. The sequencer is
`rtl/sequencer.sv`, synthesised by Yosys onto the kit's cells
(`synth/sequencer.ys`). Benches are plain ngspice decks in `benches/`, with
block decks in `benches/blocks/`, and the measurement code is the `calmeas`
package.

TIMING
