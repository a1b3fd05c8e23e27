# calroot datasheet

calroot is a second-order Butterworth lowpass filter macro for IHP SG13G2
with a 200 kHz cut-off. It is meant to sit between a motor-drive phase-current
sense amplifier and the ADC that samples it, as the anti-alias filter. It is
DC-coupled with unity gain once its trim code is written, drives a static
2 pF load, and has a power-down mode, a 4-bit cut-off trim and a READY flag
that tells the ADC when the output has settled after enable.

Inside, the filter works in the square-root domain. Each of the two states is
a voltage on a grounded 10 pF MIM capacitor, charged by sums of geometric-mean
currents sqrt(I0 Ix) that are linear in the input voltages of MOS square-law
expanders. A constant-gm bias on a poly resistor sets I0, so the cut-off goes
as 1/(RC) and one trim code per die holds it over temperature.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | supply of the sequencer and of the logic pins |
| VSS | ground | 0 V | common ground and substrate |
| VIN | input | VCM +/- 150 mV | filter input, DC-coupled, 300 mVpp full scale |
| VCM | output | 1.66 V typical (1.79 V slow, 1.51 V fast) | common mode that the sense amplifier should use |
| VOUT | output | equal to VIN at DC | filter output, for a static capacitive load up to 2 pF (a switched sampling capacitor: Integration) |
| EN | input | VDDD logic | high enables the macro, low is power-down (asynchronous) |
| CLK | input | VDDD logic, 10 MHz | sequencer clock, may keep running in power-down |
| TRIM[3:0] | input | VDDD logic, static | cut-off trim code, mid code 1000b; 0000 and 0001 lie outside the working range (Integration) |
| READY | output | VDDD logic | high once VOUT has settled after enable |

VCM values are the operating points of the model bench's signal-path runs at
the three corners (schematic blocks with the extracted core).

## Operating conditions

| condition | range |
|---|---|
| VDD | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| junction temperature | -40 to 125 C |
| input | VCM +/- 150 mV for the specified figures |
| load on VOUT | 2 pF, static |
| CLK | 10 MHz, 20 ns edges or faster |

The corners used for every figure below are typical (tt, 3.3 V, 27 C, VDDD
1.2 V), slow (ss, 3.0 V, -40 C, VDDD 1.08 V, worst-case resistors and
capacitors) and fast (ff, 3.6 V, 125 C, VDDD 1.32 V, best-case resistors and
capacitors). Every bench drives the inputs through 2 kOhm with 20 ns edges and
loads VOUT with 2 pF.

## Wake-up

EN low holds the macro in power-down at once, without the clock: every bias
branch is off, the two state nodes are clamped to the input level shifter's
output, READY is low, and the sequencer's own supply is switched off. When EN
rises, the bias starts immediately and a thick-oxide header brings the
sequencer's switched rail up within about 30 ns. The sequencer counts falling
edges of CLK from the moment EN, its rail and BGOOD are all high (the release)
and works through this table.

| phase | PD (internal) | CLAMP (internal) | READY |
|---|---|---|---|
| EN low | 1 | 1 | 0 |
| EN high, before the release or before BGOOD is synchronised | 0 | 1 | 0 |
| 67 edges after the release | 0 | 0 | 0 |
| 130 edges after the release | 0 | 0 | 1 |

BGOOD passes a two-stage synchroniser and the outputs are registered, so the
clamp opens 67 clock edges after the release (6.7 us at 10 MHz) and READY
rises 63 edges after the clamp (6.3 us). BGOOD goes high once the bias carries half its current, about 0.7 us after
EN in a normal wake-up, so READY rises about 14.4 us after EN.

EN, BGOOD and the sequencer's rail together form an asynchronous reset. A drop
of any of them, however short, closes the clamp and drops READY within a few
nanoseconds, and both intervals run again from the next release. A VDD that
rises quickly after EN (in 1 us in the `late_vdd` bench), a slow bias start or
a VDD fall of 0.6 V per us or faster therefore only delays READY. BGOOD
compares bias currents only, so neither a slow sag below the core's headroom
nor a slow VDD ramp with EN high (Integration) is flagged yet.
The ADC should treat READY low as "do not convert".

The sequencer's testbench (`seq_bench`) checks every output against a
reference model of this table and against exact edge counts: the normal
wake-up, EN dropping and glitching for one clock and less, BGOOD late,
dropping and glitching, and the clock running or stopped in power-down and
while enabled. A reset test with every flop starting unknown, and a copy on a
switched rail that comes up after EN, shows that no output is ever unknown
once EN is low. The sequencer is placed and routed by the kit's OpenROAD flow
with no port buffers, as 45 cells, fill aside, with no route violation. The
transistor benches simulate the flow's final netlist: as kit cells where its
current counts (`supply`, `powerdown`), and elsewhere as XSPICE digital gates
mapped from the same netlist with the kit's Liberty delays at each corner's
VDDD, which ngspice runs about a thousand times faster. Each bench's title
line names the form it uses.

## Integration

- The supplies may come up in any order with EN low. EN should be low while
  VDDD ramps, which the SoC's register reset gives, and should rise only once
  VDD is within its 3.0 to 3.6 V range: on a slow VDD ramp with EN high,
  READY can rise before VDD reaches 3.0 V (no bench runs a slow ramp). With
  VDDD absent, the PD and CLAMP level shifters rest in the power-down state,
  so the analog part draws no bias current, and the sequencer's flops stay in
  reset until EN is high and their switched rail is up.
- Drive VIN around VCM. The sense amplifier should take its output common
  mode from the VCM pin, because VCM tracks the level shifter's operating
  point over process and temperature (about 280 mV from the fast to the slow
  corner). The benches load VCM with 1 pF and draw no DC current from it; a
  heavier load has not been simulated.
- Pick the trim code at test, at 27 C and 3.3 V: measure the cut-off at the
  mid code (1000b), then choose the code that brings it nearest 200 kHz. The
  resistor is 16 + 6 code half units, so the cut-off goes roughly as
  64 / (16 + 6 code) of its mid-code value. Simulation puts typical dies at
  code 8, slow ones at code 5 and fast ones at code 12, and the code then holds
  the cut-off within 170 to 230 kHz from -40 to 125 C. Codes 0000 and 0001 lie
  outside the working range: the bias current is then high enough that VCM
  rises and the output loses unity gain (the `trim` bench does not run these
  codes). TRIM must therefore be written before the output is used, and it is
  not a way to widen the bandwidth.
- An input outside the range clips: VOUT follows VIN monotonically to the
  clip level on either side, and comes back within 3 mV of its earlier value
  within 10 us of the input returning after 15 us at VCM +/- 600 mV.
- The output's figures are for a static 2 pF on VOUT. A sampling capacitor
  that is discharged before each acquisition pulls VOUT and the output
  follower's gate down at every sample, and is not settled within 1 % of full
  scale at the end of a short (400 ns) acquisition (no bench runs a switched
  load). An ADC with such an input needs a longer acquisition or a check of
  its own.
- The drawn core carries no digital wire over its state capacitors, and the
  SoC's clocks and digital routing should stay off the macro as well.

## Results

Every row of the specification's limits and of the design's own
configuration, its limit, and the worst figure over the corners where the row
applies. "IP, core extracted" means the whole macro simulated with the drawn
core's extracted netlist (capacitance only) and the other blocks as
schematics; "model" means the Verilog-A model with its parameters taken from
block sweeps of the same netlists at that corner. Figures are from
`signoff run` in the CI run of `.ci/run` on a clean clone, 2026-12-23, unless
the run column says "signoff sim": those come from `signoff sim` runs of the
finished design at each corner, made before the closing CI run.

| row | limit | figure (tt, slow, fast, or worst) | source | run |
|---|---|---|---|---|
| cutoff_typical, -3 dB frequency at typical, mid code | 190 to 210 kHz | 201.8 kHz | IP, core extracted | `ac` |
| q_factor, Q of the dominant pole pair | 0.64 to 0.78 | 0.716, 0.699, 0.740 | IP, core extracted | `ac` |
| cutoff_trimmed, -40, 27 and 125 C at the 27 C code | 170 to 230 kHz | 192.3 to 211.7 kHz | IP, core extracted | `trim` |
| cutoff_mismatch, 3 sigma of 30 samples at -40 and 125 C | 170 to 230 kHz | 188.3 to 211.7 kHz | IP, core extracted | `trim` |
| offset, mean and 3 sigma of 30 samples | +/- 15 mV | 12.1, 12.1, 12.8 mV | IP, core extracted | `offset` |
| thd, 300 mVpp at 20 kHz, mid code | -40 dB | -48.2, -43.6, -53.8 dB | IP, core extracted | `thd` |
| noise, 1 kHz to 1 MHz, .noise | 250 uVrms | 159, 135, 196 uVrms | IP, core extracted | `noise` |
| supply_active, VDD and VDDD, signal running | 700 uA | 307.3 uA at tt (VDD 300.6, VDDD 6.8) | IP, core extracted | `supply`, signoff sim |
| supply_powerdown, fast, 125 C, clock running | 2 uA | 0.107 uA (VDD 0.085, VDDD 0.005 settled) | IP, core extracted, sequencer from the flow's netlist | `powerdown`, signoff sim |
| wakeup_settle, VOUT within 3 mV after EN | 20 us | 8.54, 8.66, 8.58 us | IP, core extracted | `wakeup`, signoff sim |
| wakeup_ready, READY after EN | 20 us | 14.36, 14.57, 14.36 us | IP, core extracted | `wakeup`, signoff sim |
| wakeup_ready_error, VOUT error when READY rises | 1 % | 0.0093, 0.0030, 0.0040 % | IP, core extracted | `wakeup`, signoff sim |
| model_agreement, model against transistors, -3 dB frequency | 5 % | 2.0, 1.4, 2.9 % | model and IP, core extracted | `model` |
| thd_model, stretch, 300 mVpp at 20 kHz | -50 dB | -49.1, -44.4, -56.3 dB, missed at tt and slow | model | `model` |
| dynamic_range, stretch, typical | 60 dB | 56.5 dB, missed | IP, core extracted | `noise` |
| stability, least damping ratio of the IP's poles | 0.4 | 0.530, 0.533, 0.526 | IP, core extracted | `stability` |
| startup, I0 10 us after EN | 0.5 uA | 3.92, 3.03, 5.67 uA | IP, core extracted | `startup` |
| sequencer_bench, failed checks | 0 | 0 of 163 | RTL in Icarus | `seq_bench` |
| sequencer_setup, worst of slow and fast, 5 % derate | 0 ns | 5.14 ns (EN's paths under their 10 ns bound; clocked paths 47 ns) | routed sequencer | `seq_flow` |
| sequencer_hold, worst of slow and fast, 5 % derate | 0 ns | 0.13 ns (fast corner) | routed sequencer | `seq_flow` |
| sequencer_route, route and antenna violations | 0 | 0 | routed sequencer | `seq_flow` |
| core_q, Q of the extracted core on the IP's bias | 0.64 to 0.78 | 0.716, 0.699, 0.740 | core, extracted | `core_ac` (`signoff/core.toml`) |
| gm_overdrive, I0 over g of a cell | 0.2 to 0.5 V | 0.31, 0.26, 0.42 V | IP, core extracted | `gm` |
| powerdown_margin, the worse of before the first enable and 30 to 40 us after EN falls | 1.6 uA | 0.107 uA | IP, core extracted | `powerdown`, signoff sim |
| powerdown_settled, change between the two windows after EN falls | 5 % | 3.3 % | IP, core extracted | `powerdown`, signoff sim |
| wakeup_release, clamp released after EN | 20 us | 8.06, 8.26, 8.06 us | IP, core extracted | `wakeup`, signoff sim |
| late_vdd_error, VDD 20 us after EN | 1 % | 0.0093, 0.0070, 0.0040 % | IP, core extracted | `late_vdd`, signoff sim |
| late_vddd_error, VDDD late with EN low | 1 % | 0.0093, 0.0070, 0.0040 % | IP, core extracted | `late_vddd`, signoff sim |
| late_vddd_ready_early, READY before the output settles | 10 % of VDDD | 0.72, 0.87, 0.44 % | IP, core extracted | `late_vddd`, signoff sim |
| late_vddd_rest, PD and CLAMP while VDDD is absent | at least 90 % of VDD | 100 % at every corner | IP, core extracted | `late_vddd`, signoff sim |
| sag_error, VDD to 2.7 V for 5 us after READY | 1 % | 0.31, 0.19, 0.44 % | IP, core extracted | `supply_dips`, clean-clone CI run |
| dip_short_error, VDD to 0 V for 100 ns after READY | 1 % | 3.69, 4.46, 3.60 %, missed | IP, core extracted | `supply_dips`, clean-clone CI run |
| dip_long_error, VDD to 0 V for 5 us after READY | 1 % | 3.69, 4.46, 3.60 %, missed | IP, core extracted | `supply_dips`, clean-clone CI run |
| thd_headroom, slow, 125 C, 3.0 V, code 5 | -40 dB | -56.7 dB | IP, core extracted | `thd` |
| thd_fast_low_supply, fast, 125 C, 3.0 V, code 12 | -40 dB | -48.4 dB | IP, core extracted | `thd` |
| eloop_damping, each cell's E loop | 0.4 | 0.70, 0.72, 0.68 | IP, core extracted | `eloop` |
| trim_code_range, code chosen at 27 C | 2 to 13 | 8, 5, 12 | IP, core extracted | `trim` |
| bias_loop, beta-multiplier loop | 0.5 | 1.0 (real poles) at every corner | IP, core extracted | `bias_loop` |
| overload_recovery_low, after 15 us at VCM - 600 mV, mid code 1000b | 10 us | 8.36, 9.74, 7.27 us | IP, core extracted | `overload` |
| overload_recovery_high, after 15 us at VCM + 600 mV, mid code 1000b | 10 us | 6.14, 7.48, 5.13 us | IP, core extracted | `overload` |
| overload_clip_low, VOUT step over VIN step | 0.25 | 0.58, 0.49, 0.80 | IP, core extracted | `overload` |
| overload_clip_high | 0.25 | 1.00, 0.99, 1.00 | IP, core extracted | `overload` |
| overload_wrong_way, excursion against the input | 3 mV | 0.11, 0.00, 0.01 mV | IP, core extracted | `overload` |
| overload_u_ripple, U peak to peak late in an overload | 3 mV | 0.0 mV at every corner | IP, core extracted | `overload` |
| lshift_phase_margin, LSHIFT through its replica | 45 deg | 57.0, 57.7, 55.6 deg | IP, core extracted | `lshift_loop` |

Two stretch rows are missed and gate nothing. The dynamic range is 56.5 dB
against 60 dB, set by the output noise at typical, and the model's THD at the
slow corner is -44.4 dB (and -49.1 dB at typical) against -50 dB. No further attempt has been made on
either.

The crossings of the specification's ranges (slow and cold, fast and hot at
3.0 V, slow at 3.6 V and 125 C, passives against transistors) are run outside
CI by `make crossings` and recorded in `runs/crossings.md`. The tightest case
there is Q at 0.777 with fast transistors at 3.0 V and 125 C (code 12).

## Typical curves

![Magnitude response at the trimmed codes](response.png)

Magnitude response of the IP with the extracted core at the three corners,
each at the trim code that corner takes at 27 C (`make plots`, `ac` bench
with `--at code=N`). Above the cut-off the response falls more slowly than an
ideal second-order filter, because the lead resistors' zero (near 1 MHz)
cancels the cell and mirror poles there. The attenuation at 1 MHz is 23.2,
19.2 and 27.6 dB (typical, slow, fast), and at 2 MHz 31.0, 23.8 and 39.3 dB,
so the ADC's sampling rate should leave its alias band above a few MHz.

![THD against amplitude](thd.png)

THD at 20 kHz against input amplitude at typical: the line is the model, the
points are the `thd` bench on the IP with the extracted core (`make
thd-sweep`, recorded in `runs/thd_sweep.md` with the sweep against frequency).

![Output noise density](noise.png)

Output noise density at typical from `.noise` (`noise` bench, extracted
core). The sequencer is idle in normal operation, so `.noise` covers the
whole macro.

![Wake-up](wakeup.png)

Wake-up at typical from power-down with both state nodes at 0 V (`wakeup`
bench, sequencer as its RTL in d_cosim, extracted core).

![Core layout](core_layout.png)

The drawn core (`make layout-png`).

## Supply order and supply faults

Three whole-IP transients check that READY is never high over a wrong
output, whatever the supplies do. They run at every corner in CI, with the
sequencer as XSPICE gates. The error is the largest distance of VOUT from its
settled value while READY is high, as a share of the 300 mVpp full scale.

| case | behaviour | worst error (tt, slow, fast) |
|---|---|---|
| VDDD and EN up, VDD ramped in 1 us, 20 us after EN (`late_vdd`) | BGOOD rises 1.1 to 1.4 us after VDD, and READY follows the whole settling interval | 0.0093, 0.0070, 0.0040 % |
| VDD up, VDDD ramped 8 us later with EN low, EN 1 us after VDDD (`late_vddd`) | PD and CLAMP rest asserted, READY stays below 0.9 % of VDDD until the output settles | 0.0093, 0.0070, 0.0040 % |
| VDD down to 2.7 V for 5 us after READY, 1 us edges (`supply_dips`) | READY falls 150 to 270 ns into the sag and rises again 17.6 to 18.0 us after its start | 0.31, 0.19, 0.44 % |
| VDD to 0 V for 100 ns or 5 us after READY, 100 ns edges (`supply_dips`) | READY falls 7.1 to 9.4 ns into the fall, and rises 13.9 to 14.5 us (100 ns dip) or 19.4 to 19.5 us (5 us dip) after it starts | 3.6 to 4.5 %, missed |

A fall of VDD as steep as 100 ns to 0 V moves VOUT by 11 to 13 mV in the 7 to
9 ns before READY is low (`doc/attempts/supply_dips.md`). Slower falls, down
to the 1 us edges of the sag, are flagged in time.

## Area

| part | area | source |
|---|---|---|
| core (cells, mirrors, clamp, lead resistors, state capacitors) | 0.0675 mm2 (67,505 um2) | drawn, `core.area_um2` of `signoff run signoff/core.toml` |
| sequencer, placed and routed | 0.0100 mm2 die (873 um2 of cells, 45 cells) | `make flow` |
| bias, level shifter, VCM generator, output follower, shifters | about 0.030 mm2 | estimate: 2.8 times their device area of 10,600 um2, the ratio of the drawn core's area to its device area (24,400 um2 with the capacitors) |
| whole macro | about 0.12 mm2 | estimate: the parts above plus 10 % for the guard rings and routing between them |

## Model

The Verilog-A model (`model/calroot.va`, compiled by OpenVAF) follows the
state equations C dV1/dt = a g (U - V2) and C dV2/dt = b g (V1 - V2), with
g = sqrt(I0 beta). Each geometric-mean path is sqrt(I0 Ix) with
Ix = beta (Vx - VT)^2 (1 + theta (Vx - VT))^2, zero below VT, followed by one
pole. The state capacitors sit behind their lead resistors, with the node's
own capacitance beside them. The level shifter and the output follower are a
quadratic transfer with a pole and clip limits on both sides. The model bench
(`model` in `signoff/calroot.toml`) takes every parameter from block sweeps at
the run's corner and compares the model's -3 dB frequency with the
transistors'.

| parameter | tt | slow | fast | from |
|---|---|---|---|---|
| I0 (uA) | 3.92 | 3.03 | 5.67 | bias output at the mid code, in the core's block sweep |
| beta (uA/V2) | 34.0 | 36.3 | 28.2 | I0 over the square of the cells' overdrive |
| VT (V) | 0.539 | 0.639 | 0.395 | cut-off of the input path in the core's DC sweep |
| theta (1/V) | 0.170 | 0.251 | 0.085 | curvature of the same sweep |
| a (U path) | 0.698 | 0.695 | 0.700 | slope of the V1 current against U, over g |
| b (V1 path) | 1.393 | 1.387 | 1.398 | slope of the V2 current against V1, over g |
| path poles, U / V2 to V1 / V1 to V2 (MHz) | 1.22 / 1.08 / 0.92 | 1.20 / 1.02 / 0.89 | 1.24 / 1.12 / 0.94 | excess phase of each path up to 400 kHz |
| state capacitor (pF) | 10.05 | 11.04 | 9.05 | V1's admittance, 50 kHz to 3 MHz |
| lead resistor (kOhm) | 15.40 | 16.77 | 14.17 | the same |
| node 1 own capacitance (pF) | 0.45 | 0.44 | 0.46 | the same |
| node 2 own capacitance (pF) | 0.89 | 0.80 | 0.98 | V2's admittance, 20 to 300 kHz, less cell 2's own path |
| LSHIFT gain, quadratic term (1/V) | 1.00007, 2.6e-4 | 1.00006, 2.6e-4 | 1.00016, 3.4e-4 | LSHIFT's DC sweep, +/-150 mV around VCM |
| OUTBUF gain, quadratic term (1/V) | 0.99940, 1.9e-5 | 0.99946, -4.2e-5 | 0.99923, 9.2e-5 | OUTBUF's DC sweep with 2 pF |

The theta term is the cells' measured curvature, which the pure square law
lacks. Without it the model would miss most of the transistors' THD, because
the input cell's curvature is only partly cancelled by the feedback cell at
20 kHz.
