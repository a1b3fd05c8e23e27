# Offset

Limit: |VOUT - VIN| at VIN = VCM, mean plus 3 sigma of mismatch, at most 15 mV
at every corner (30 samples, fixed seeds, `offset` bench).

## Attempt 1: first cut

The node-1 copies are the Iu and I2 mirrors (nMOS L = 10 um, 17/12 fingers of
0.46 um, about 55 to 78 um2 per device), the pMOS 1:1 turn-around (13/10 um)
and, inside each geometric-mean cell, the 6/10 um subtractor mirror that takes
(I0 + Ix)/2 off the output. The bias copies for the cells are 416 um2 each.

Result from `signoff run` on the schematics (the run with the bias's
power-down pull-ups in place): sigma 5.8 to 5.9 mV at every corner, mean
-0.7 to -1.3 mV, worst mean minus 3 sigma -18.8 mV (slow); -18.4 mV at
typical and -18.2 mV at fast. Missed. (An earlier run, before those pull-ups,
gave sigma 5.5 mV and 18.3 mV at fast.)

Analysis: a relative error e in any copy at node 1 gives e times I0 / (a g)
of output offset, 0.46 V times e at typical (I0/g = 0.32 V from the `gm`
bench, a = 12/17). With five such pairs sharing a 4 mV sigma, each pair needs
e below about 0.4 %. From the kit's sigma(VT) the first cut's node-1 mirror
pairs and the cells' subtractors come to about 0.5 to 0.7 % each (an estimate,
not a separate run). The next attempt scales those devices towards the
400 um2 per copy that the offset budget asks for, which costs pole frequency,
so Q must be re-centred with the lead resistor.

## Sigma by device group

`make offset-groups` reruns the 30 samples at typical with mismatch left on in
one group of devices at a time (`mm_ok=0` on every other kit device) and prints
the sigma of each group (design review R2). On the first cut, before attempt 2:

| group | sigma (mV) |
|---|---|
| all devices | 5.00 |
| mirrors, nMOS copies and diodes | 3.64 |
| cells, subtractor mirror (NH, NHC) | 3.35 |
| cells, loops and expanders | 1.70 |
| cells, half copies (M1H, M2H) | 1.29 |
| mirrors, pMOS turn-arounds | 1.05 |
| LSHIFT and OUTBUF replica pair | 0.80 |
| bias copies | 0.60 |
| VCMGEN, shifters, lead resistors, capacitors | 0.00 |

Two groups carry most of it: the nMOS mirror copies at node 1 and node 2, and
the subtractor mirror in each cell. The bias copies, which the offset budget
expected to matter, do not.

## Attempt 2: four times the area where the sigma is

Every nMOS mirror device (diodes and copies) goes from L = 10 um with 0.46 um
fingers to L = 20 um with 0.92 um fingers, at the same finger counts, so the
ratios and W/L stay and the area grows four times (XNUA and XN2A 221 um2, XN1B
and XN2B 442 um2). The cells' subtractor mirror XNH/XNHC goes from 6/10 um to
12/20 um. The mirror poles fall, which raised Q to 0.728 at typical; the lead
resistors go from 17 to 22 um (8.8 to 11.3 kOhm) and bring Q back to 0.707.

Result from `signoff sim ... offset` on the schematics, 30 samples, from a
checked operating point: sigma 3.59 mV at typical, 3.63 mV slow and 3.65 mV
fast; mean plus 3 sigma 11.4 mV at typical, 11.4 mV slow and 12.0 mV fast.
Met at every corner on the schematics.

With the core drawn and extracted, the wider trim ladder and the lead
resistors re-tuned (`signoff sim signoff/calroot.toml offset --corner
tt,slow,fast`, extracted core, 30 samples each): sigma 3.88 mV at typical,
3.92 mV slow and 3.97 mV fast, mean about +0.7 mV, and mean plus 3 sigma
12.8 mV at fast, the worst corner. The row is met with 2.2 mV to spare, so no
third attempt was needed. The next place for area would be the cells' loop
devices (1.7 mV) and their half copies (1.3 mV), which set the cells' poles.
