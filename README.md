# calroot

calroot is a second-order Butterworth lowpass hard macro for IHP SG13G2 with a
200 kHz cut-off. It is the anti-alias filter ahead of a motor-drive
current-sense ADC, so it is DC-coupled with unity gain once its trim code is
written (codes 0000 and 0001 lie outside the working range), and it has
power-down, a counted wake-up and a READY flag. The filter works in the
square-root domain: each state is a voltage on a grounded 10 pF capacitor,
fed by sums of geometric-mean currents sqrt(I0 Ix) that are linear in the
gate voltages of MOS square-law expanders.

The datasheet for integrators, with pins, wake-up timing, integration rules,
every row's figure and the main curves, is `doc/datasheet.md`.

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
trim sets R to 16 + 6 code half units of 518 Ohm (64 at the mid code
1000b). LSHIFT shifts VIN down by a
replica of the output follower's VGS, so VOUT equals VIN at DC. At wake-up a
boost charges U and both state capacitors faster than the OTA's own slew
current could. It acts only while the OTA slews U up, so an input far below
VCM clips the output low instead of tripping the boost against the loop.

| pin | level | function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | analog supply and ground |
| VDDD | 1.08 to 1.32 V | sequencer supply |
| VIN | VCM +/- 150 mV | input, 300 mVpp full scale |
| VCM | 1.65 V at typical | input common mode for the sense amplifier |
| VOUT | VIN at DC | drives a static 2 pF load |
| EN, CLK | VDDD | enable (low is power-down), 10 MHz clock |
| TRIM[3:0] | VDDD, static | cut-off trim |
| READY | VDDD | output settled |

After EN rises, the bias starts at once and a thick-oxide header powers the
sequencer. Once EN, the sequencer's rail and BGOOD are all high, the clamp on
both state nodes opens after 67 clock cycles and READY rises 63 cycles later.
BGOOD falls when the bias is lost, a fast-fall detector on VDD (`vddwatch`)
flags a steep VDD drop, and any of these or EN resets the sequencer at once,
so READY falls and both intervals run again. The supplies may come up in any
order with EN low, and EN should rise only once VDD is within 3.0 to 3.6 V:
BGOOD compares bias currents only, so on a slow VDD ramp with EN high READY
can rise before VDD reaches 3.0 V.

## Results

The core (geometric-mean cells, mirrors, clamp, lead resistors and state
capacitors) is drawn in Magic and every whole-IP figure below is simulated
with its extracted netlist (capacitance only) in place; the other blocks are
schematics. Figures come from `signoff sim signoff/calroot.toml BENCH
--corner tt,slow,fast` runs of the committed design made while it was
finished, and `signoff run` in CI repeats every row. Corners are typical (tt,
3.3 V, 27 C), slow (ss, 3.0 V, -40 C, worst-case resistors and capacitors)
and fast (ff, 3.6 V, 125 C, best-case). Open items are listed in
`signoff/pending`.

| row | limit | result (tt, slow, fast) | bench |
|---|---|---|---|
| -3 dB frequency, typical, mid code | 190 to 210 kHz | 201.8 kHz | `ac` |
| Q of the dominant pole pair, mid code | 0.64 to 0.78 | 0.716, 0.699, 0.740 | `ac` |
| -3 dB frequency, trimmed, -40 to 125 C | 170 to 230 kHz | 193.2 to 206.2 (code 8), 197.7 to 211.7 (code 5), 192.3 to 205.0 (code 12) | `trim` |
| output offset, mean and 3 sigma, 30 samples | 15 mV | 12.1, 12.1, 12.8 mV (sigma 3.9 to 4.0 mV) | `offset` |
| THD, 300 mVpp at 20 kHz, mid code | -40 dB | -48.2, -43.6, -53.8 dB | `thd` |
| output noise, 1 kHz to 1 MHz | 250 uVrms | 159, 135, 196 uVrms | `noise` |
| active supply current after READY, signal running | 700 uA | 307.3 uA at tt (VDD 300.6, VDDD 6.8) | `supply` |
| power-down current, fast, 125 C | 2 uA | 0.107 uA (VDD 0.085, VDDD 0.005) | `powerdown` |
| output settled after EN | 20 us | 8.54, 8.66, 8.58 us | `wakeup` |
| READY after EN | 20 us | 14.36, 14.57, 14.36 us | `wakeup` |
| least damping ratio of the whole IP | 0.4 | 0.530, 0.533, 0.526 | `stability` |
| I0 10 us after EN | 0.5 uA | 3.92, 3.03, 5.67 uA | `startup` |
| dynamic range, stretch | 60 dB | 56.5, 57.9, 54.7 dB, missed | `noise` |
| Q of the extracted core alone (`core.toml`) | 0.64 to 0.78 | 0.716, 0.699, 0.740 | `core_ac` |
| model's -3 dB frequency against the transistors | 5 % | 2.0, 1.4, 2.9 % | `model` |
| model's THD, stretch | -50 dB | -49.1, -44.4, -56.3 dB, missed at tt and slow | `model` |
| sequencer testbench and reset test, failed checks | 0 | 0 | `seq_bench` |
| sequencer routed, worst setup and hold slack of slow and fast, 5 % derate | 0 ns | 5.14 ns and 0.13 ns, 0 violations | `seq_flow` |

The offset figures are from 30 samples a corner with the core extracted,
before the trim ladder took its final step size (the mid-code resistor, and
so the operating point, is the same). The power-down current is leakage of the analog blocks on VDD (85 nA); a
thick-oxide header switches the sequencer's kit cells off its VDDD, which then
draws about 5 nA.

The design's own rows, all met but the two dip rows:

| row | limit | result (tt, slow, fast) | bench |
|---|---|---|---|
| `gm_overdrive`, I0/g of a cell on the real bias | 0.2 to 0.5 V | 0.31, 0.26, 0.42 V | `gm` (schematic cell) |
| `trim_code_range`, code chosen at 27 C and 3.3 V | 2 to 13 | 8, 5, 12 | `trim` |
| `thd_headroom`, slow, 125 C, 3.0 V, code 5 | -40 dB | -56.7 dB | `thd` |
| `thd_fast_low_supply`, fast, 125 C, 3.0 V, code 12 | -40 dB | -48.4 dB | `thd` |
| `eloop_damping`, each cell's E loop from its IB port | 0.4 | 0.70, 0.72, 0.68 | `eloop` |
| `bias_loop`, beta-multiplier loop | 0.5 | 1 (real poles) at every corner | `bias_loop` |
| `lshift_phase_margin`, LSHIFT through its replica | 45 deg | 57.0, 57.7, 55.6 deg | `lshift_loop` |
| `overload_recovery_low` and `_high`, after 15 us at VCM -/+ 600 mV | 10 us | 7.3 to 9.7 us at the mid code 1000b (slow worst there) | `overload` |
| `overload_clip_low` and `_high`, VOUT step over VIN step | 0.25 | 0.49 to 1.00 | `overload` |
| `powerdown_margin`, power-down held 20 % inside the limit | 1.6 uA | 0.107 uA | `powerdown` |
| `powerdown_settled`, change between two windows after EN falls | 5 % | 3.3 % | `powerdown` |
| `wakeup_release`, clamp released after EN | 20 us | 8.06, 8.26, 8.06 us | `wakeup` |
| `late_vdd_error`, VDD 20 us after EN | 1 % | 0.0093, 0.0070, 0.0040 % | `late_vdd` |
| `late_vddd_error`, `late_vddd_ready_early`, `late_vddd_rest`, VDDD late | 1 %, 10 %, 90 % | 0.0093 % at most, 0.87 % at most, 100 % | `late_vddd` |
| `sag_error`, VDD to 2.7 V for 5 us after READY | 1 % | 0.31, 0.19, 0.44 % | `supply_dips` |
| `dip_short_error` and `dip_long_error`, VDD to 0 V for 100 ns and 5 us | 1 % | 3.6 to 4.5 %, missed (pending) | `supply_dips` |

The crossings of the specification's ranges (slow and cold, fast and hot at
3.0 V, slow at 3.6 V and 125 C, and passives against transistors) are run
outside CI by `make crossings`, at the trim code each crossing takes; every
row holds there (`runs/crossings.md`). The tightest are Q at 0.777 with fast
transistors at 3.0 V and 125 C (code 12) and the recovery from a low overload
at 9.8 us in the same case. `make headroom` lists vds - vdsat of every core
device at the slow corner around VCM (`runs/headroom.md`), and `make
offset-groups` the offset sigma of each device group on the schematics (its
first-cut table is in `doc/attempts/offset.md`; it has not been rerun on the
final sizes). `make thd-sweep` runs THD against amplitude and frequency on the
Verilog-A model with transistor points beside it (`runs/thd_sweep.md`).

## Layout

The core is drawn by `layout/core.tcl` from the kit's device generators, with
every size in one table at its top. It measures 67,505 um2 (`core.area_um2`
of `signoff run signoff/core.toml`, which passes DRC, LVS and its Q row), with
4.7 pF of extracted wiring. The four 5 pF MIM capacitors lie over the node-1
mirror rows, which are interdigitated two fingers at a time with a dummy at
each end, and the three geometric-mean cells sit above them in the same
orientation.

![core layout](doc/core_layout.png)

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff
help`). It runs every bench of `signoff/calroot.toml` at the corners and
mismatch samples of the locked limits and judges each figure. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list in `signoff/pending`, which CI prints.

## Using it

The PDK is read from `$PDK_ROOT` (`/opt/pdk`), and the tools (ngspice, xschem,
Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenVAF, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) and `signoff`)
are those of the machine image.

| command | does |
|---|---|
| `make sim` | builds everything and runs the main job, the `ac` bench at typical, printing `f3db_khz` and `q` |
| `make check` | the tests of the measurement code |
| `make layout` | draws the core (`build/layout/core.gds`) and writes its LVS netlist; `make layout-png` redraws `doc/core_layout.png` |
| `make op-guess` | the small-signal benches' operating-point guess, a power-up transient at the slow corner on the extracted core; `make` runs it after any circuit or layout change |
| `make crossings`, `make headroom`, `make offset-groups`, `make thd-sweep` | the runs outside CI, rewriting their tables in `runs/` |
| `make model` | compiles the Verilog-A model `model/calroot.va` with OpenVAF; the `model` bench (`model/bench.py`) fits it at a corner |
| `make seq-bench` | the sequencer's self-checking testbench and reset test in Icarus |
| `make flow` | the sequencer through OpenROAD-flow-scripts (`flow/seq_flow.py`), printing the worst slack of slow and fast and the route violations |
| `make plots` | the datasheet's plots in `doc/` from fresh runs (needs matplotlib, outside CI) |
| `make test` | builds everything, runs the tests, then `signoff run` on each configuration in `signoff/`; `.ci/run` calls it |

Leaf cells are xschem schematics in `xschem/`; `spice/core.spice` and
`spice/calroot.spice` are written by hand. The sequencer is
`rtl/sequencer.sv`, placed and routed by the kit's OpenROAD flow
(`flow/`); `make` runs the flow once and converts its final netlist, the one
in the GDS, into kit-cell and XSPICE forms (`flow/netlist.py`,
`flow/xspice.py`). Benches are plain ngspice decks in `benches/`, with
block decks in `benches/blocks/`, and the measurement code is the `calmeas`
package.

## Run times

On this machine, with one ngspice thread a run and up to eight runs at once:

| run | time |
|---|---|
| one `offset` sample (operating point with gmin stepping) | about 6 s of CPU; 90 samples at three corners took 9.9 CPU-minutes |
| one `trim` sample at typical (the mid code, the two neighbours of the predicted code and the chosen code, each set by alterparam and reset) | 6.6 s of CPU alone (37 s for the earlier deck that swept all 16 codes twice); 17 s at the fast corner |
| one `supply` run (3 us of the kit-cell sequencer with VDD off, then 62 us of signal) | about 11 min of CPU alone |
| one `powerdown` run (64 us, XSPICE sequencer in the IP and a kit-cell copy clocked for the last 14 us) | about 8 min of CPU alone (15 min with the copy clocked throughout) |
| one `thd` run (72 us, XSPICE sequencer, the clock stopped at 22 us, the last 20 kHz period read) | 1.7 min at typical with three other runs beside it (5.5 min for the earlier 122 us deck with the clock running) |
| one `overload` run (78 us, XSPICE sequencer, the clock stopped at 22 us) | 2.4 min at typical with three other runs beside it (about 3.9 min with the clock running) |
| one `supply_dips` run (80 us) | about 4.5 min of CPU |
| one `late_vdd` or `late_vddd` run | about 2 min of CPU |
| one `wakeup` run, XSPICE sequencer | about 1.6 min of CPU |
| one `model` run (block sweeps of the signal path, core, LSHIFT and OUTBUF, the fit and the model's AC and transient) | about 50 s of CPU a corner |
| `seq_bench` (testbench and reset test in Icarus) | about 1 s |
| `seq_flow` (OpenROAD-flow-scripts on one core, then two timing sessions) | about 1 min of wall and CPU time |
| `make thd-sweep` (model sweeps, three transistor `thd` points at tt) | about 15 min on three cores; `signoff sim` also runs the other THD rows' conditions at each point |
| `make all` (netlists, sequencer, layout, model, operating-point guess) | about 1 min, most of it the guess's power-up transient |
| `make crossings` (outside CI) | 27 min on eight cores, 167 CPU-minutes |
| whole `.ci/run` on a clean clone (build, tests and `signoff run` of both configurations) | 17 min 37 s real and 97.7 CPU-minutes user (1.3 system) on eight cores (`/usr/bin/time -v bash .ci/run` in a fresh sibling clone with an empty HOME and nothing else running, 2026-12-25); inside the 30-minute and 150 CPU-minute limits |

The kit's flip-flops need a charge tolerance of 1e-16 and a 2 ns step limit in
ngspice, which makes the kit-cell sequencer about a thousand times slower than
the analog parts. The benches therefore keep kit cells only where their own
current counts (`supply`, `powerdown`). The other transient benches run the
same final netlist as XSPICE digital gates whose delays come from the kit's
Liberty at the corner's VDDD, and the small-signal ones use the woken state
built from kit inverters. Each deck's title line names the form it uses.
`benches/blocks/seq_forms.sp` runs both forms side by side (outside CI).
The XSPICE form's CLAMP_N and READY ramp over 2 ns (shorter ramps stalled the
time step at fast); the gate driving each gives up half of that ramp down to
XSPICE's 1 ps least delay, so those outputs cross VDDD/2 up to 0.26 ns (at
1.32 V) later than the Liberty's delay of the AND2 that drives each. One
supply-dip run at typical, with the netlist made before that change, kept
its count below N1 after the 100 ns dip (`doc/failures.md`, "XSPICE sequencer
stuck after a supply-dip reset at typical"). The supply-dip bench therefore
prints each event's figure on its own.
