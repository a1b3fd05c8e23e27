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
