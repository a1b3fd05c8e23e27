# Design failures

Each entry is a failure met while designing, with its cause and the fix now in
the design. Figures come from hand runs of the schematics at the typical
corner unless the entry says otherwise.

## Spurious operating point with both state nodes at 2.35 V

The first core, driven by ideal bias currents, had a second DC solution with
V1 = V2 = 2.35 V, which ngspice's operating point found instead of V1 = V2 = U.
The geometric-mean cell then subtracted Ix/2 with a half expander whose gate was
VX. Above about 1.1 V the expander current exceeds what the pull-up on node E
can supply, the M1 loop lets go, and the half expander keeps growing as the
square of VX, so the cell's output falls back to its resting value near
VX = 2.35 V. That state is unstable (a transient from 3 V recovered to U), but it
broke every bench that starts from an operating point.

Fix: Ix/2 is now a half copy of the loop device M2, which shares E's supply with
M2, so it collapses together with the loop and the output keeps rising with VX.
The same subtractor also takes I0/2 from a half copy of M1, so the cell's
output is exactly sqrt(I0 Ix) and rests at I0.

## Q of 0.82 from the cell and mirror poles

With the mirror areas that the offset budget asks for, the mirror diodes and
the cells' inner nodes put poles between 2 and 10 MHz. Their excess phase at
200 kHz raised the fitted Q to 0.79 to 0.82 against 0.707.

Fix: an 8.8 kOhm rppd in series with each 10 pF state capacitor. Its zero at
1.8 MHz gives a phase lead that grows with frequency like the excess phase it
cancels, and at DC it carries no current, so it adds no offset. Q is 0.707 with
the real bias.

## E rang at 19 MHz once the real bias drove the cells

With ideal current sources the cell looked quiet, but with the bias block
attached all three cells' E nodes rang at 19 MHz with 25 mV on E and 10 mV on
the state nodes, and a 25 us transient took five minutes. The M1-M5 loop that
holds E has its gain-bandwidth (gm of M1 over the capacitance at IB) close to
the pole at E.

Fix: 1 pF cap_cmim from IB to VSS, the dominant pole of that loop. A 0.2 uA
step on IB now settles without overshoot in 200 ns, and the same transient
runs in 27 s.

## THD of -36 dB from the E supply running out at the positive peak

At VIN = VCM + 150 mV the expander draws 10 uA and the Ix/2 copy another 5 uA
from E, more than the 13 uA of its 70 kOhm pull-up. M1 lost its loop, IB rose to
VDD, and the output showed a 4 mV glitch on every positive peak (harmonics 2
to 6 all near -45 dB).

Fix: the pull-up is now 50 kOhm (19 uA at typical). THD at typical is -47.7 dB.

## Cut-off of 184 kHz at the mid code

With the bias resistor at 33.8 kOhm (32 units of 1.054 kOhm) the cut-off at the
mid code was 183.6 kHz. The constant-gm bias does not give g = 1/(2R) exactly
(body effect on the K device), and the poles and the lead zero move the
response as well.

Fix: the unit resistor is 0.951 kOhm (rppd 1 um by 3.43 um), 30.4 kOhm at the
mid code, and the cut-off is 201.8 kHz.

## No poles from ngspice's .pz

`.pz` on the core alone gave up after its iteration limit and printed
meaningless poles. The stability bench therefore fits a rational function to
the AC responses from VIN to VOUT and to U (vector fitting in the calmeas
package) and reports the least damping ratio of the fitted poles.

## Noise analysis with a .save list

A deck whose `.save` list names only the transient nodes runs `.noise` with no
vectors ("no data saved for Noise analysis"). The noise deck calls
`save all` just before the noise analysis.

## Transients started from the powered operating point

The harness gave every supply and control source its final value as DC value,
so that an operating point sees the IP awake. ngspice 45 also uses the DC value
for the operating point that starts a transient ("dc value used for op instead
of transient time=0 value"), so the first transients began powered and then
saw the supply jump to 0 V at t = 0+.

Fix: every transient bench runs with `uic`, so it starts with all nodes at 0 V
and the sources at their values at t = 0, and shows the supply ramp and the
bias start-up.

## Kit-cell flip-flops stop the transient

The synthesised sequencer, and even one `sg13g2_dfrbpq_1` toggling as a
divider, stopped with "timestep too small" at a clock edge with the default
tolerances, whether the inputs came through 2 kOhm or 1 Ohm and with any of
cshunt, gmin, itl4, trap or backward Euler. Only a tight charge tolerance
(`chgtol=1e-16`, `trtol=1`) and a 2 ns maximum step got through, and then the
sequencer alone took 18 to 37 minutes for 22 us.

Fix: the benches that need the sequencer's own transistors (wakeup, supply and
powerdown) keep it as kit cells with those settings. The other transient
benches run the same RTL as a digital model through d_cosim, and the
small-signal benches use the woken state built from kit inverters. See the
next two entries.

## d_cosim runs once per ngspice session

A deck that ran a transient with the d_cosim sequencer and then an operating
point and an AC sweep got "This VVP simulation has already run and can not be
reused" in the second analysis, and the model's ports vanished.

Fix: no deck runs more than one analysis with the digital model.

## No operating point at the slow corner

At ss, -40 C and 3.0 V the whole IP's operating point did not converge: Newton,
gmin and source stepping failed, and ngspice's transient fallback ended with the
bias unstarted (I0 near 1e-13 A), so the ac, noise, stability and trim benches
had no figure there. The first CI run also lost 2 of 60 trim samples at
typical, -40 C. A uic transient of the same circuit settles at I0 = 3.44 uA.
Eight hand-set nodesets on the bias and state nodes did not help, and neither did
rshunt, gmin, pivrel, more iterations or ngspice's transient operating point.

Fix: the small-signal benches take as .nodeset guesses the end state of a
power-up transient at the slow corner (`benches/op_guess.sp`, written to
`benches/op_guess.inc` by `benches/op_guess.py`, `make op-guess`). The nodes
inside the geometric-mean cells are needed in the guess. The gates of the trim
ladder's shorting switches and the TRIM shifters follow the code, so they are
written as expressions of the code's bits, and the trim bench sets each code by
alterparam and reset: with those nodes fixed at the mid code's states Newton
failed at codes 1 to 7. With this, every one of the trim bench's 32 operating
points at slow -40, 27 and 125 C converges without the fallback (signoff sim of
`trim` at slow, schematic), and so do all 63 trim runs at typical. In the CI run
one operating point still fell back, code 3 at fast and 27 C, and came out with
the bias off; the trim bench writes no response for a code whose gain at
10 kHz is off unity by more than 10 %, so that code was left out (the fast
corner uses code 15).

## An operating point cannot pick a flip-flop's state

With the kit-cell sequencer in an `.op`, nodesets on its outputs did not
survive gmin stepping, and the clamp shifter came out closed (3.3 V on CLAMP),
which ties both state nodes to U. The ac bench then measured a response that
bypassed the filter.

Fix: the small-signal benches (ac, noise, stability, trim) use the sequencer's
woken state built from kit inverters driven by EN, and each of them checks at
its operating point that the clamp is open, PD is low, the bias delivers I0
and both state nodes sit within 20 mV of U before it sweeps.

## 26 uA in power-down at the fast corner

The first whole-IP powerdown run at ff, 125 C gave 24.3 uA on VDD and 1.5 uA on
VDDD. In power-down the bias's outputs let each cell's IB node float down, so
the follower M5 conducted and the E pull-up carried about 7 uA in every cell.
The VDDD part is the leakage of the sequencer's 14 kit flip-flops.

Fix: the bias pulls IB0, IB1 and IB2 to VDD in power-down (a 1/0.45 um pMOS
each, gate on the inverted PD), which turns M5 and M1 off. An analog-only run
at ff, 125 C now draws 28 nA on VDD in power-down (21.9 uA before). The
flip-flop leakage is left as it is, since the total stays under 2 uA.

## Digital model counting too fast

With the sequencer in d_cosim, READY rose 15.8 us after EN instead of 17.2 us.
The adc_bridge gives an unknown level while a 20 ns edge crosses its threshold
band, and Verilog counts 0-x-1 as two rising edges, so some clock cycles were
counted twice.

Fix: the d_cosim wrapper takes an unknown input as 0. The model now gives
CLAMP at 8.26 us and READY at 17.26 us after EN at typical, against 8.22 us
and 17.22 us for the kit cells.

## THD of -35 dB at code 0, hot and at 3.0 V

At ff, 3.0 V, 125 C and trim code 0 the cells' E node ran out of pull-up at
the positive peak again (-35.3 dB, harmonics 2 to 7 within 4 dB of each other).
The 50 kOhm pull-up gave a fixed current that falls with supply and rises
with temperature by the rppd's TC, while the expander current it must carry
grows with I0, which is largest at code 0 on the fast corner.

Fix: the pull-up is a diode-connected pMOS (42.4/2 um) at M1's gate, so it
carries about six times I0 whatever the code, corner and temperature, against
1.5 Ix, which reaches 4.4 I0 at +150 mV when slow at a high code. The same
case now gives -56.3 dB (`thd` at fast, 3.0 V, code 0, schematic).

## Offset from an operating point that was not one

The first offset bench built on ngspice's operating point printed -0.06 mV for
28 of 30 mismatch samples at the slow corner. Newton from the guess failed,
gmin and source stepping failed, and ngspice's transient fallback settled to
the all-zero state, where VDD read 0 V and a check of BGOOD against half of
v(vdd) passed.

Fix: the bench checks VDD, BGOOD, U, PD and CLAMP against fixed levels, and
starts with gmin stepping (`noopiter`), which converges for every sample at
every corner. The run log of each sample shows no transient fallback.

## Drawn core: mirror fingers 0.5 um narrow in LVS

The first extraction gave XPUD and XPUO 12 um wide and XP1D and XP1O 24 um
against 13 um and 26 um. The layout script divided the total width by the
finger count in Tcl integers, so 13/2 became 6.

Fix: the division is done in floating point, and the script stops when a
finger width is off the 10 nm grid.

## Drawn core: Via1 enclosure and implant spacing at the kit's MOS generator

KLayout's deck found 432 V1.c errors and 216 pSD.i, pSD.j errors in the first
GDS. The generator's source and drain vias leave 5 nm of Metal1 around the cut
where V1.c asks for 10 nm. With only the top gate contact drawn, the guard
ring's implant comes to 0.22 um from the lower gate end, where 0.40 um is needed
inside ThickGateOx.

Fix: the generator draws no vias and the script places its own inside the
Metal1 stripe, and every gate gets a contact at both ends. The 0.5 um clamp
switches also needed narrow straps and a narrow gate via (M2.b) and a Metal1
patch on the lower gate contact (M1.d).

## Drawn core: rppd missing in LVS

Magic writes rppd without EXTBlock (111/0), so the extraction found no
resistor at all.

Fix: `layout/extblock.py` adds EXTBlock 0.18 um around each rppd's poly in the
GDS that Magic writes.

## Whole-IP benches probing inside the extracted core

With the extracted core in place, ac, noise and stability stopped with "no such
device" on the I0 probe of the input cell's M1, because the extracted core is
flat and its devices are renumbered.

Fix: those benches now check that the bias runs from its own mirror gate
(`xdut.xbias.ngate` above 0.5 V). The startup bench and the operating-point
guess still read I0 inside the core and are listed as pending.

## Core area five times the plan

The drawn core is 167,770 um2 against the plan's 35,000 um2. The node-1 mirror
copies are 0.46 um fingers of 10 um length, and each finger drawn with its own
guard ring takes a 13 um pitch, so the 50-finger row of XN1B and XN2B alone is
670 um wide. The plan counted gate area only.

Fix: each device, or each matched group of fingers, is now one call of the kit
generator with one guard ring, and the four state capacitors lie over the
mirror rows, which use nothing above Metal4. The core is 67,500 um2 in
`signoff run signoff/core.toml`.

## Drawn core: fault patch out of date

After the mirror sizes changed, `signoff run signoff/core.toml` stopped at the
fault check because one hunk of `faults/layout_mirror_gate.patch` no longer
applied to the size table.

Fix: the patch context follows the script again, and the planted finger is
caught by LVS.

## Drawn core: every port on the substrate

The first build with multi-finger groups shorted all ports together. Magic's
`findlabel` only prints a message when a label is missing and leaves the box
where the last label was, so the script took the gate contact for the source
and drain of every single-finger device.

Fix: the script asks only for the labels the generator writes, D, S and G for
one finger and D0, S1 and G0 for more, and steps along the stripes by their
pitch.

## Drawn core: end dummies counted in LVS

With the node-1 pairs interdigitated finger by finger (ABBA), the end stripes
were drains, and the dummies shorted to them had their gate on VSS. LVS drops a
dummy only when all its terminals are on one net, so it counted them as extra
devices.

Fix: the node-1 pairs are interdigitated by finger pairs that share a drain,
so every group begins and ends on a source at the body net and the dummies take
that net on all terminals. The script stops on a dummy next to any other
stripe. The 17-finger diodes have no dummies, since an odd count ends on a
drain.

## Trim range too narrow at the process corners

With R = 24 + code units (24 to 39) the slow corner took code 1 and the fast
corner code 15, the last one, and the fast corner with best-case passives
would have needed a code beyond the range. A first widening to 16 + 2 code
units (16 to 46) still put the fast corner at code 13, the highest code that
leaves two spare. The cut-off does not go exactly as 1/R: between the mid code
and the fast corner's code it went as R^-0.84 (252.9 kHz at mid code, 201.1 kHz
at 42 units), because the cell and mirror poles and the lead zero do not scale
with R, so every corner needs a larger step than the 1/R estimate.

Fix: R = 12 + 2.5 code units (24 + 5 code half units of 476 Ohm), still
32 units at the mid code, so the cut-off and I0 at typical are unchanged. The
slow corner now takes code 5 and the fast corner code 12.

## BGOOD trip followed the trim code

The BGOOD sink was degenerated by a fixed 66 units, while I0 goes as 1/R^2
of the trimmed resistor, so the trip fraction goes as (R/66)^2. With the
wider trim range it would reach about 1.0 at code 15, where BGOOD might never
rise.

Fix: the degeneration is a second ladder, 26 + 5 code units, switched by the
same trim lines, so it stays near twice R at every code. The block deck
`bias_bgood` gives a trip at 0.50 of I0 at mid code (typical), and copies of it
at codes 0 and 15 give 0.40 to 0.57 over the three corners.

## No operating point at ff, worst-case passives, 3.6 V, 27 C

The trim deck's last operating point failed there: Newton, gmin and source
stepping all stopped, and ngspice's transient fallback evaluates the supply
sources at t = 0, where their PWL is 0 V, so it returned an unpowered circuit.
The deck also took the run's supplies from that operating point and so set VDD
to 0 V for the last sweep.

Fix: the deck reads the run's supplies from the sources' dc values before any
analysis, and allows Newton 500 steps (itl1), after which dynamic gmin stepping
converges to the woken filter. The deck now checks every operating point that
it sweeps (clamp open, PD low, I0 above 1 uA, both state nodes within 20 mV of
U) and prints an error when one fails, so the run fails plainly where the
earlier deck left a code out.
## U oscillating while VIN is 600 mV below VCM

With VIN stepped to VCM - 600 mV after READY, U swung between 0.30 V and 1.31 V
at about 1.5 MHz for as long as the overload lasted, and VOUT rose by 28 mV
instead of falling (the `overload` bench at typical gave a clip gain of
-0.047). U's target there is about 0.28 V, below the trip point of the boost
detector MD, which is where a DC sweep holds U. The boost fired, MNW lifted U
far above the trip point, the OTA pulled it back down with its 2 I0 of sink
current, and the cycle repeated. The expander in GM_u rectified the swing, so
its mean current rose and VOUT moved against VIN.

Fix: a second pull-down on the boost node, MDE, with its gate on the OTA's
mirror node and a quarter of the mirror diode's width. The mirror carries about
I0 whenever the loop is in regulation, the overload included, and up to 2 I0
while the OTA pulls U down. It drops near zero only while the OTA slews U up,
so the boost now acts only at wake-up and on the way back from an overload. U
then sits at VIN - VSG (0.28 V at typical) with no ripple, VOUT clips in the
input's direction on both sides, and it comes back within 3 mV in 3.8 to 6.5 us
at tt, slow and fast.

## Supply run of a quarter of an hour

Measured over a whole signal period with a kit-cell copy of the sequencer in
the same transient, the supply bench took 14.5 CPU-minutes at typical: the
copy's flip-flops need a charge tolerance of 1e-16, and that option slowed the
whole 75 us run. Without it the copy stopped with "timestep too small" in its
first clock burst.

Fix: two transients in one deck. The first, 4 us long with the tight
tolerance, lets the copy count and gives its VDDD current; the second, with
the copy's clock stopped and the default tolerance, runs the signal period
with the IP in its woken state.

## Q of 0.77 at fast on the extracted core

The first compact layout raised Q by 0.04 to 0.05 at every corner (0.774 at
fast against 0.78), because the 20 um mirror gates and their tracks put 0.6
to 1.1 pF on IU, I1 and I2 and lowered the mirror poles.

Fix: the lead resistors go from 22 to 30 um, re-tuned on the extracted
netlist, and Q at the mid code is 0.707 at typical and 0.731 at fast
(`core_ac`, extracted).

## Trim ladder broken by a bus width

Widening the ladder's segments from 5 to 6 half units changed the resistor
instances' bus widths but not the widths of the net labels between them, so
xschem joined the chain wrongly. The power-up transient that makes the
operating-point guess then ended with U at 0.59 V and both state nodes near
0 V at every corner, and make stopped there.

Fix: the net labels follow the instance widths (N resistors, N - 1 inner
nodes), and the netlist's 213 rppd were counted against the ladder.

## Model cut-off 9 % low from node 2's admittance

The first model bench fitted the capacitor, lead resistor and node capacitance
of V2 the same way as V1's, from the admittance seen by a source holding V2.
But cell 2 answers at the same port through the b mirror, and that path is not
one clean pole above the cut-off, so the fit gave 12.8 pF, 18.7 kOhm and
1.2 pF. The model's cut-off came out at 182.9 kHz against 201.8 kHz on the
transistors at typical (9.4 %).

Fix: node 2 takes node 1's capacitor and lead resistor (the same devices at
the same corner), and its own capacitance is what is left of its admittance
between 20 and 300 kHz once cell 2's path is taken off. The error is now
2.0 % at typical, 1.4 % slow and 2.9 % fast.

## Model THD without the cells' curvature

With a pure square law in the cells, the model gave -87.5 dB of THD at
typical (the level shifter's and the follower's quadratic terms alone), while
the transistors give -48.2 dB. The core's DC sweep shows why: the input path's slope rises by about
5 % from -150 mV to +150 mV around the operating point, and the feedback cell
cancels that only at low frequency.

Fix: each cell carries a curvature term theta, fitted with VT from the same
sweep. The model now gives -49.1, -44.4 and -56.3 dB at the three corners
against -48.2, -43.6 and -53.8 dB on the transistors.

## Wake-up boost firing five times while the clamp is closed

With the core extracted, the `wakeup` bench showed the boost in LSHIFT firing
four times at typical and five times at slow between 1.2 and 2.1 us after EN,
and U jumping to 0.94 V (tt) and 1.01 V (slow) against its final 0.86 and
0.91 V. The schematic core did the same. The detector MD watches U, but most
of the charge goes into the two 10 pF state capacitors behind their 15.5 kOhm
lead resistors (155 ns). MNW, at W/L = 2/1, lifted U and the fast parts of V1
and V2 past the trip point in about 20 ns, the detector shut it off, and the
charge then flowed on into the capacitors and pulled U back to between 0.3
and 0.7 V, below the trip point, so the boost fired again. The inhibit MDE
could not help, because the mirror carries no current while the OTA slews U
up.

Fix: MNW is now 6 um long (W/L = 2/6). The boost gives about 40 uA into the
leads instead of about 90 uA, so U runs at most 0.4 V ahead of the capacitors,
and the detector backs off gradually. The boost fires once at tt and slow, U
never goes above its final value, and it falls back at most 27 mV on the way
up. U is within 1 % of its final value 3.06 us (tt) and 3.58 us (slow) after
EN, against 3.04 and 3.61 us before, and the clamp opens at 8.26 us.

## Supply-good trip moved 0.4 V with the trim code at fast

The first supply-good detector ran its stack at a fixed multiple of I0. At the
fast corner I0 falls from 5.7 uA at code 8 to 3.4 uA at code 12, and the stack
diodes' overdrive fell with it, so the falling trip went from 2.70 V to 2.30 V
(block bench `bias_supply_good`, schematic). The window between the core's
headroom edge plus 0.1 V and 3.0 V minus 0.15 V is only 0.42 V wide at fast,
so no single sizing fitted both codes.

Fix: the stack sink and the sense reference are split into groups switched by
the trim bits (a base unit plus 5, 3, 2 and 1 units of I0/6), so the stack
current stays near constant from code 8 to code 12. The two stack diodes run at
W/L 0.6, where the drop of VT with temperature and the rise of overdrive nearly
cancel. The falling trip is now 2.59 to 2.75 V at fast over codes 8 to 12,
2.77 V at slow (code 5) and 2.57 V at typical.

## Supply-good detector slow on a steep VDD fall

With VDD falling to 0 V in 100 ns, BGOOD first fell only as VDD itself
collapsed (83 ns to below 0.6 V). The sense node followed VDD, because the
pull-up mirror's gate followed VDD through diode MHA and kept the pull-up on. A
capacitor from VDD to the sense node does not help, since it only makes the
sense node follow VDD more closely, and the inverter after it compares against
VDD. Holding the mirror gate with 1 pF got the time down to 47 ns, but the
sense node was then held too, through the gate-drain capacitance of the long
mirror devices, which sit in triode while the supply is good.

Fix: 1 pF (CH) from the mirror gate to VSS, mirror devices of 0.52 um by
3.5 um instead of 1.35 um by 8 um, narrow sink and reference devices, and an
inverter with a weak nMOS so that it switches about |VTp| below VDD. BGOOD is
now below 0.6 V 22 to 25 ns after the fall starts at every corner. Doubling the
reference current gained only about 4 ns for 3 uA more, so it was left out.

## Supply-good trip above the supply when slow and hot (open)

The closing CI run's `thd_headroom` case (slow, 125 C, 3.0 V, code 5) never
raised READY. The supply-good detector's trip, 2.77 V at slow and -40 C,
rises with temperature to 3.22 V at slow and 125 C (2.77 V at typical and
125 C against 2.57 V at 27 C), because the stack's current grows as I0 does
when hot and its overdrive outweighs the fall of VT. The corner runs of the
detector had covered slow only cold and fast only hot.

Fix, not built yet: the detector is taken out of the bias, so BGOOD follows
the bias current alone again. A stack that holds its trip over temperature
needs its overdrive small against VT, and its trip must be run at both ends
of the temperature range at every process corner.

## READY over an unsettled output when VDD is late

With VDDD up and VDD ramped 20 us after EN, the count had already reached N1
and waited there for BGOOD. BGOOD rose about 1.1 us after VDD, and the clamp
opened 0.2 us later, before LSHIFT had charged U and the state capacitors.
READY then followed the fixed 90 clocks, while VOUT needed 10.8 us (typical)
and 14.2 us (slow) after the release to settle. When READY rose, VOUT was
4.55 % of full scale off at typical and 41.9 % at slow, against 1 % (runs with
the sequencer RTL in d_cosim).

Fix: the sequencer counts from the release, when EN, its switched rail and
BGOOD are all high, and any of them falling resets it asynchronously, so both
intervals run again after a late or dipping VDD. The `late_vdd` bench now
gives 0.0094, 0.0070 and 0.0041 % at typical, slow and fast (IP, core
extracted, sequencer as XSPICE gates).

## Power-down judged on a netlist that is not drawn

The `powerdown` bench simulated a 58-cell Yosys netlist, while the flow's
final netlist, the one in the GDS, had 75 cells with port buffers, clock
buffers, delay cells and a tie cell. An `.op` at ff, 125 C put its leakage at
1.82 uA against 1.55 uA, so the drawn macro would have drawn about 2.26 uA
against 2 uA while CI passed.

Fix: the benches take the flow's final netlist, the flow buffers no port, and
a thick-oxide header switches the sequencer's VDDD off while EN is low, with
thick-oxide gates forcing PD, CLAMP and READY beside the shifters. Power-down
is now 0.105 uA at fast, 125 C (VDD 0.085 uA, VDDD 0.005 uA settled).

## XSPICE sequencer miscounting beside the kit cells (open)

In `seq_forms`, which runs the kit-cell and XSPICE forms of the sequencer in
one deck at slow, the XSPICE form opened the clamp at 20.16 us instead of
13.76 us and raised no READY by 21.1 us, as if it took every other clock
edge. Alone, the same XSPICE netlist opens the clamp at 13.764 us and raises
READY at 20.064 us, against the kit cells' 13.762 us. With one toggling kit
flip-flop on the shared CLK net it counted extra edges instead. Feeding each
form through its own resistors did not change the side-by-side result, so
the kit cells do not reach it through the input nets. A hysteresis before the
bridge (XSPICE's hyst model) hid the toggling case but left the sequencer in
reset after a supply-dip reset at slow in the IP, and was taken out. The IP's
benches, which hold no kit cells beside the XSPICE form, give the expected
67 and 130 edges after each release. Still open.

## XSPICE outputs stalling the time step at fast

At the fast corner the wake-up and supply-dip runs stopped with "timestep too
small" on the sequencer's CLAMP_N or RDY output at its first edge, once the
EN gates beside it had taken their final sizes. The XSPICE form drove each
output as a behavioural source with the Liberty's 0.3 ns ramp.

Fix: the outputs ramp over at least 2 ns and leave through 1 kOhm, about a
small kit cell's on-resistance. A 1 ns floor still stalled the late-VDDD run
at fast; 10 kOhm or a 1 TOhm shunt on every node did not help there.

## Clamp closing before READY fell

In the supply-dip bench at typical, the fast-fall detector's reset closed the
clamp 2.5 ns after DROP rose, while READY, with its 150 fF load, fell 2 ns
later. The closing clamp moved VOUT by 26 mV, 8.7 % of full scale while READY
was still high.

Fix: DROP pulls READY down directly, and the gate that drives CLAMPL has weak
pull-ups and 55 fF to VDDD, so the clamp closes 26 ns (typical) to 68 ns
(slow) after READY has fallen. VOUT is 0.5 mV off when READY falls.

## READY lifted by a late VDDD ramp

With VDDD ramped late and EN low, READY reached 156 mV (13 % of VDDD) while
VDDD passed 0.5 V. Below the thresholds nothing drove READY, and the driver's
n-well, rising with VDDD, lifted it by coupling.

Fix: 55 fF from VDDD to the driver's input holds its pMOS off, and 150 fF on
READY makes the coupling small. READY now stays below 0.9 % of VDDD.

## XSPICE sequencer stuck after a supply-dip reset at typical (open)

In the supply-dip bench at typical, READY never came back after the 100 ns
dip, and the bench printed no figure for any event, the sag included. An
event dump of the XSPICE sequencer (a development run with `eprvcd`) shows
the reset clearing the count at 41.0079 us, count[6] falling 5 ps before
count[5], and the NAND2B `_29_` (inputs count[6] inverted and count[5])
then settling at 0 although both inputs ask for 1. Its rise delay (72 ps) is
shorter than its fall delay (84 ps), so the fall that count[6] started
should have been overtaken by the rise that count[5] started; it was not,
count[5] could never be set again, and the count wrapped below N1 for
ever. The same CLK, EN and BGOOD waveforms, taken from that run and played
into the sequencer alone, give the expected clamp release and READY at
55.16 us; a diode struck by a 1 ps step beside it, to force rejected time
steps, did not bring the fault back, and the gates' `inertial_delay` did
not remove it in the IP. The cause inside ngspice's mixed-mode event
handling is not found.

Fix so far: the supply-dip bench prints each event's figure on its own,
with its own reference (the output over the 1 us before it), when READY was
high as the event began and came back before the next one, so the sag kept
its figure at typical (0.31 %). With the output ramp floor then moved into
the conversion, which shortened the AND2 that drives each output by up to
0.7 ns, the clean-clone CI run came back after every event at every corner.
Since the cause is not found, the fault may come back with other timing.
