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

Every figure below comes from the schematics (estimated wire loads, no layout
yet), simulated by `signoff run signoff/calroot.toml` or by `signoff sim` of
the named bench on the same netlists. Corners are typical (tt, 3.3 V, 27 C),
slow (ss, 3.0 V, -40 C, worst-case resistors and capacitors) and fast (ff,
3.6 V, 125 C, best-case). Open items are listed in `signoff/pending`.

| row | limit | result | bench |
|---|---|---|---|
| -3 dB frequency, typical, mid code | 190 to 210 kHz | 201.8 kHz | `ac` |
| Q of the dominant pole pair | 0.64 to 0.78 | 0.707 tt, 0.699 slow, 0.714 fast | `ac` |
| -3 dB frequency, trimmed, -40 to 125 C | 170 to 230 kHz | tt 191.5 to 206.8 (code 8), slow 189.2 to 206.1 (code 1), fast 204.5 to 219.8 (code 15) | `trim` |
| -3 dB frequency, trimmed, 3 sigma of mismatch | 170 to 230 kHz | 186.6 to 209.8 kHz (tt, -40 and 125 C) | `trim` |
| output offset, mean and 3 sigma | 15 mV | -18.4 tt, -18.8 slow, -18.2 fast, sigma 5.8 mV, missed | `offset` |
| THD, 300 mVpp at 20 kHz | -40 dB | -47.7 tt, -43.5 slow, -53.4 fast | `thd` |
| output noise, 1 kHz to 1 MHz | 250 uVrms | 156 tt, 133 slow, 188 fast | `noise` |
| active supply current, typical | 700 uA | 309 uA (VDD 304, VDDD 5.1) | `supply` |
| power-down current, fast, 125 C | 2 uA | 1.71 uA (VDD 0.19, VDDD 1.51) | `powerdown` |
| output settled after EN | 20 us | 8.3 tt, 3.8 slow, 8.3 fast | `wakeup` |
| READY after EN | 20 us | 17.3 at every corner | `wakeup` |
| output error at READY | 1 % | 0.0003 % at every corner | `wakeup` |
| least damping ratio | 0.4 | 0.52 tt, 0.54 slow, 0.50 fast | `stability` |
| I0 10 us after EN | 0.5 uA | 4.45 tt, 3.44 slow, 6.46 fast | `startup` |
| dynamic range, stretch | 60 dB | 56.7 dB tt, missed | `noise` |
| model rows, sequencer bench and flow | | not built yet | |

The design's own rows: I0/g of a cell on the real bias is 0.32 V at typical,
0.27 V slow and 0.44 V fast (`gm`, held to 0.2 to 0.5 V); power-down after the
nodes were charged is 1.71 uA (`powerdown`); THD at slow, 125 C, 3.0 V and
trim code 0 is -41.6 dB (`thd`, row `thd_headroom`).

The small-signal benches (ac, noise, stability, trim) start ngspice's operating
point from a guess, the end state of a power-up transient at the slow corner
(`benches/op_guess.inc`, made by `make op-guess`); without it no operating
point converges at slow. The trim range has little margin at the process
corners: the slow corner takes code 1 and the fast corner code 15, the last
code.

VCM sits at 1.65 V at typical (1.82 V slow, 1.56 V fast), lower than the 2.0 V
first planned, because the replica followers run at low overdrive for offset.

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
| `make op-guess` | after a circuit change: reruns the power-up transient at the slow corner and rewrites `benches/op_guess.inc` |
| `make test` | builds everything, runs the tests, then `signoff run` on each configuration in `signoff/`; `.ci/run` calls it |

Leaf cells are xschem schematics in `xschem/`; `spice/core.spice` and
`spice/calroot.spice` are written by hand. The sequencer is
`rtl/sequencer.sv`, synthesised by Yosys onto the kit's cells
(`synth/sequencer.ys`). Benches are plain ngspice decks in `benches/`, with
block decks in `benches/blocks/`, and the measurement code is the `calmeas`
package.

## Run times

On this machine, with one ngspice thread a run and eight runs at once:

| run | time |
|---|---|
| one `trim` sample at typical (32 AC sweeps: 16 codes at two conditions, each set by alterparam and reset) | about 47 s of CPU; the 63 `trim` runs at typical took 6.8 min with eight at once |
| one `wakeup` run at typical, sequencer as its RTL in d_cosim | 52 s |
| one `wakeup` run at typical, sequencer as kit cells (`make wakeup-cells`) | not finished: a run was stopped after 52 min |
| one `supply` run (kit cells, 6.2 us) | about 20 min |
| one `powerdown` run (kit cells, 10 us) | about 15 min |
| whole `.ci/run` (build, tests and `signoff run`) | about 37 min; its `spec` check took 2175 s |

The kit's flip-flops need a charge tolerance of 1e-16 and a 2 ns step limit in
ngspice, which makes the kit-cell sequencer about a thousand times slower than
the analog parts. The benches therefore keep kit cells only where their own
current counts (`supply`, `powerdown`), run the same RTL through d_cosim in the
other transient benches, and use the woken state built from kit inverters in
the small-signal ones.
