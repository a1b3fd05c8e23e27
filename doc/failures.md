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
