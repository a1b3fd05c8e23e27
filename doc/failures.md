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
