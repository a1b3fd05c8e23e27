# Supply dips after READY

Limit: the largest output error while READY is high, as a share of the
300 mVpp full scale, at most 1 %, around each of three events after READY (rows
`dip_short_error`, `dip_long_error` and `sag_error` of the `supply_dips` bench):
VDD to 0 V for 100 ns, VDD to 0 V for 5 us (both with 100 ns edges), and VDD
down to 2.7 V for 5 us (1 us edges). The input is held at its settled level
through the events, since the sense amplifier has a supply of its own. All
runs are `signoff sim signoff/calroot.toml supply_dips` on the IP with the
core extracted and the sequencer as XSPICE gates, at mid code.

## Attempt 1: BGOOD from the bias alone

BGOOD compared I0 with I0/2, so it fell only when the beta-multiplier
collapsed. READY fell 91.8 ns after the start of each 100 ns fall at
typical, when VOUT had long followed VDD down: 394.6 % at typical for both
dips. The sag did not move BGOOD, and VOUT moved 5.6 mV at the end of the 1 us
edge through the filter's supply coupling: 1.86 % (typical, input held).
Missed.

## Attempt 2: supply-good detector and fast-fall detector

The bias gained a supply-good detector on a copy of the cell stack
(falling trip 2.77 V at slow code 5, 2.57 V at typical, 2.59 to 2.75 V at
fast, BGOOD low 22 to 25 ns into a 100 ns fall), and the new `vddwatch`
cell couples VDD through 1 pF into a comparator in the VDDD domain, whose
output DROP resets the sequencer through its enable (5.7 to 6.9 ns on a
100 ns fall, 76 to 148 mV into a 1 us fall). READY fell 10.2 ns into the
100 ns fall at typical, with 4.03 % for both dips. The sag gave 8.67 %,
because the clamp closed 2.5 ns after DROP and 2 ns before READY had fallen
through its 150 fF load, and the closing clamp moved VOUT by 26 mV. Missed.

## Attempt 3: READY before the clamp

DROP now pulls READY down itself, one gate after it, and the clamp's
closing edge is slowed to 26 ns (typical) and 68 ns (slow) by weak pull-ups
and 55 fF on CLAMPL. At the sag's trip VOUT is 0.5 mV off when READY falls.

| row | tt | slow | fast |
|---|---|---|---|
| `sag_error` | 0.32 % | 0.19 % | 0.44 % |
| `dip_short_error` | 3.72 % | 4.46 % | 3.62 % |
| `dip_long_error` | 3.72 % | 4.47 % | 3.62 % |
| READY low after the start of the 100 ns fall | 7.6 ns | 9.3 ns | 7.1 ns |

The sag row is met. The dip rows are missed and stay in `signoff/pending`.

After this attempt the supply-good detector was taken out of the bias again,
because its trip rose to 3.22 V at slow, 125 C, where BGOOD then never rose.
The sag and the dips were flagged by `vddwatch` in every run above, so the
figures stand for the design without it (the closing CI run repeats them).

## Analysis

On a 100 ns fall from 3.3 V, VDD drops 33 mV a nanosecond, and VOUT follows
it through the output follower's and the cells' supply coupling by 11 to 13 mV
within the first 7 to 9 ns. For 1 % READY would have to fall about 2 ns into
the edge, after roughly 70 mV of drop, which is close to the 50 mVpp of
ripple that `vddwatch` must ignore, and which its comparator and the READY
gate cannot reach in time (5.7 ns at best for DROP alone). The better lever
is the output's own supply rejection at high frequency, which the next
revision of the core takes up. Until then a fall of VDD this steep leaves
VOUT wrong for a few nanoseconds before READY is low.
