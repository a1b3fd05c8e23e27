Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan. The table keeps each fault that they showed with a
failing case, its severity, what the design does about it, and the test or run
that covers it. Cases R1 to R11 come from the first review, C1 to C3 from a
second one, the D cases from a review of the first cut at its corners, and
the E cases from a review of the plan for supply order and power-down.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With a = 1 and b = 2 at I0 = 4 uA the expander sits at 0.45 V of
       overdrive, and sizing it for 0.3 V instead puts the cut-off at 299 kHz.
     - high
     - ab = 1 and a/b = 1/2 (a = 12/17, b = 24/17 by finger count), so
       g = w0 C and the expander runs near 0.3 V.
     - ``gm`` bench (row ``gm_overdrive``, I0/g at every corner); ``ac``
       (``cutoff_typical``, ``q_factor``).
   * - R2
     - The offset budget left out mirror and bias-copy mismatch; with the
       kit's sigma(VT) the total reaches 16 mV at 3 sigma.
     - high
     - The run by device group put the sigma in the nMOS mirror copies and
       the cells' subtractor mirror, not in the bias copies. Both now have
       four times the area (attempt 2 in the offset record).
     - ``offset`` with 30 samples at every corner; ``make offset-groups``
       prints the sigma of each device group on the schematics. Its table
       from the first cut is in the offset attempts record (sigma by device
       group); it has not been rerun on the final sizes.
   * - R3
     - The cell and mirror poles raise the cut-off by 5 to 12 %, and a model
       without them misses the agreement row at the fast corner.
     - high
     - The mid code is centred on the measured response; a 15.5 kOhm lead
       resistor in series with each state capacitor cancels the excess phase.
       The model carries one pole per path.
     - ``ac`` and ``trim``; ``model`` (row ``model_agreement``) fits one pole
       to each path's excess phase from the core's block sweep and compares
       the model with the transistors' signal path at every corner (within
       3 %).
   * - R4
     - Slow, -40 C, 3.0 V: a cascode in the expander's stack goes into
       triode at the positive peak.
     - high
     - No cascode in the expander's stack.
     - ``thd`` at every corner; ``make headroom`` prints vds - vdsat of
       every core device at slow, -40 C, at VIN - VCM of -150, 0 and
       +150 mV (``runs/headroom.md``).
   * - R5
     - V1 and V2 sit near 1.1 V when slow and cold, and a plain nMOS cascode
       leaves the integrators leaky.
     - medium
     - Wide-swing cascodes on the state nodes, mirror drains held at about
       0.45 V.
     - ``make headroom`` (the mirror outputs at VIN = VCM - 150 mV and
       the rest of the sweep, ``runs/headroom.md``).
   * - R6
     - PD and CLAMP had opposite polarities in the sequencer and the clamp,
       and U was undriven while clamped.
     - high
     - One polarity table; LSHIFT charges both capacitors while clamped.
     - ``wakeup`` at every corner; ``seq_bench`` (row ``sequencer_bench``)
       checks every output in every state against a reference model, with
       EN dropping and glitching, and a reset test fails on any unknown
       output once EN is low.
   * - R7
     - With CLK running in power-down, the synchroniser flops alone break the
       2 uA row.
     - high
     - CLK enters a NAND with the raw EN; the synchroniser resets
       asynchronously.
     - ``powerdown`` at the fast corner with CLK running, VDD and VDDD
       printed apart, the sequencer as kit cells.
   * - R8
     - With VDD late READY rose over a dead output; without VDDD the
       shifters held random states.
     - medium
     - BGOOD gates the clamp release and READY; the PD and CLAMP shifters
       rest asserted without VDDD.
     - Block deck ``hvshift_rest``; ``late_vdd`` and ``late_vddd`` at every
       corner (see E2 and E3).
   * - R9
     - Slow corner: the clamp released at 6 us with no margin and U short by
       0.3 V.
     - medium
     - N1 = 80, N2 = 170, the count held at N1 until BGOOD.
     - ``wakeup`` from state nodes at 0 V at every corner, printing U's error
       at release (``u_release_error_mv``) and ``ready_error_pct``.
   * - R10
     - ss, -40 C, VDDD 1.08 V against VDD 3.6 V: the shifter's pull-down is
       short of strength.
     - medium
     - Pull-downs at 2.6 times the width needed at that crossing.
     - Block deck ``hvshift_cross`` (runs at both widths); ``wakeup`` at the
       slow corner with VDD at 3.6 V (``signoff sim ... wakeup --corner slow
       --at vdd=3.6``): READY 17.26 us and the output settled in 8.28 us
       after EN, on the schematics before the core was drawn.
   * - R11
     - About 300 runs and a stepping trim search exceed the 30 minute CI aim.
     - medium
     - The trim deck sweeps the mid code, the predicted code's neighbours and
       the chosen code only, with calmeas picking between sweeps; faults aim
       at short benches.
     - Timings recorded in the README.
   * - C1
     - After the filter has run, power-down leaves U, V1 and V2 charged, so
       the three expanders keep conducting with the bias off.
     - high
     - LSHIFT pulls U to VSS in power-down, and the clamp, asserted in
       power-down, ties V1 and V2 to U, so every expander gate goes to 0 V.
     - ``powerdown`` measures after the supply ramp and again after EN has
       been high with the nodes charged and falls (``ipd_run_ua``, project
       row ``powerdown_after_run``).
   * - C2
     - Constant g puts the overdrive near 0.46 V at 125 C, so the cell's
       branch would need 3.23 V at VCM + 150 mV from a 3.0 V supply.
     - high
     - A hand run of the cell on the real bias at slow, 125 C and 3.0 V
       found the expander 0.50 V, 0.38 V and 0.30 V out of triode at
       VCM + 150 mV for codes 8, 4 and 2, because the loop devices sit at
       lower overdrive than the plan assumed, so the case does not fail here.
     - Project rows ``thd_headroom`` (slow, 125 C, 3.0 V, code 5) and
       ``thd_fast_low_supply`` (fast, 125 C, 3.0 V, code 12), each at the
       code its corner takes.
   * - C3
     - The whole-IP rows are judged on the schematic core, so layout
       capacitance could move Q and the release would still pass.
     - high
     - The core is drawn; ``signoff/calroot.toml`` lists it with its layout,
       so every whole-IP bench simulates the extracted core, and the lead
       resistors were re-tuned on the extracted netlist.
     - Every row of ``signoff run signoff/calroot.toml``; ``core_q`` in
       ``signoff run signoff/core.toml``.
   * - D1
     - A 10 pF state capacitor drawn as one 81.6 um square cap_cmim is
       6659 um2, over the kit's largest MIM device (5625 um2), so the core
       fails DRC.
     - high
     - Each state capacitor is two 5 pF cap_cmim of 57.7 um square, in the
       schematic and in the layout.
     - ``signoff run signoff/core.toml`` (``drc``, ``lvs``); ``ac`` and
       ``core_ac`` with the split capacitors.
   * - D2
     - The extracted core is flat and renumbered, so probes of I0 inside the
       input cell and nodesets inside the cells name nodes that no longer
       exist, and the slow corner loses its operating point.
     - high
     - The benches check the bias at its own gate node and read the current
       of a bias device; ``make`` builds the operating-point guess from a
       power-up transient on the netlist that signoff simulates (extracted
       names included), and a bench whose point is refused prints no figure.
     - ``ac``, ``noise``, ``stability``, ``eloop``, ``trim`` and ``startup``
       at slow with the extracted core in every ``signoff run``;
       ``core_ac`` at slow.
   * - D3
     - The first cut spent about 166 CPU-minutes in CI, above the
       150 CPU-minute budget before the extracted core was added.
     - high
     - Offset from a checked operating point of each sample, trim sweeping
       only the codes it needs, supply with the IP in its woken state over
       the signal window and a short kit-cell run for the sequencer's own
       current. ``wakeup`` keeps the sequencer's RTL in d_cosim.
     - ``time .ci/run`` in the README.
   * - D4
     - R = 24 + code units spans 1.63 while the mid-code cut-off spreads 1.66
       over process and passives, so the fast corner takes the last code and
       the fast crossing needs one beyond it.
     - high
     - R = 8 + 3 code units, 32 at the mid code. The span is wider than
       1/R alone asks for, because the cut-off goes nearer R^-0.84. The BGOOD
       degeneration follows the code, so its trip stays near I0/2.
     - ``trim`` at every corner (project row ``trim_code_range``, code 2 to
       13); ``trim`` at the passives-against-transistors crossings by
       ``make crossings`` (``runs/crossings.md``).
   * - D5
     - The loop that holds each cell's E node rang at 19 MHz, and an
       injection inside the cell cannot be spliced into the flat extracted
       core.
     - medium
     - A small AC current into each IB port of the core; the poles fitted to
       the port's response give the damping of each loop.
     - ``eloop`` at every corner with the extracted core, project row
       ``eloop_damping``.
   * - D6
     - With VIN 600 mV below VCM after READY, U oscillated between 0.3 V and
       1.3 V and VOUT rose instead of clipping low. A DC sweep clips
       monotonically, so only a transient shows it.
     - high
     - The boost detector's node gets a second pull-down driven from the
       OTA's mirror node, so the boost acts only while the OTA slews U up and
       never fights the loop when VIN is below the range.
     - ``overload`` at every corner (rows ``overload_recovery_low``,
       ``overload_recovery_high``, ``overload_clip_low``,
       ``overload_clip_high``, ``overload_wrong_way`` and
       ``overload_u_ripple``); ``lshift_loop`` (row ``lshift_phase_margin``).
   * - D7
     - At low codes and hot the E node ran out of pull-up at the positive
       peak (-35.3 dB at ff, 3.0 V, 125 C, code 0).
     - high
     - The pull-up is a diode-connected pMOS at M1's gate, six times M1's
       W/L, so it carries about 6 I0 at every code and temperature against
       a need of at most 4.4 I0.
     - ``thd`` at the crossings (``make crossings``) and project row
       ``thd_headroom``.
   * - E1
     - Power-down was judged on the 58-cell Yosys netlist while the GDS holds
       the flow's 75 cells. An ``.op`` at ff, 125 C, VDDD 1.32 V put the
       drawn macro at about 2.26 uA against 2 uA while CI passed, and VDD's
       share was read 2 to 3 us after EN fell, on a tail still decaying.
     - high
     - The benches take the flow's final netlist, and the flow buffers no
       port. A thick-oxide header (``seqsupply``) switches the sequencer's
       VDDD off while EN is low, and thick-oxide gates beside the shifters
       force PD, CLAMP and READY. The flops leave reset only once their rail
       is up. Power-down is read 30 to 40 us after EN falls and before the
       first enable, with the change between two windows printed.
     - ``powerdown`` at fast, 125 C, on the flow's netlist as kit cells, VDD
       and VDDD printed apart (rows ``supply_powerdown``,
       ``powerdown_margin``, ``powerdown_settled``); ``seq_bench``'s reset
       test with a copy on a switched rail.
   * - E2
     - BGOOD compared I0 with I0/2 and stayed high while VDD sagged to about
       2.3 V, below the headroom the cells need when slow and cold (2.63 V
       by the headroom run). A BGOOD drop shorter than a clock period could
       fall between the synchroniser's samples, and the count parked at N1,
       so a late VDD opened the clamp before U was charged (4.55 % at tt and
       41.9 % at slow when READY rose).
     - high
     - EN, the sequencer's rail and BGOOD form an asynchronous reset, and
       both intervals count from the release. A fast-fall detector
       (``vddwatch``) couples VDD into a comparator in the VDDD domain, resets
       the sequencer and pulls READY down within 7 to 10 ns of a steep VDD
       fall, and the clamp closes only after READY is low. A 100 ns fall
       still moves VOUT by 11 to 13 mV before READY falls (open, see the
       supply-dip attempts record). A supply-good detector on a copy of the
       cell stack was built but taken out: its trip rose from 2.77 V at slow,
       -40 C to 3.22 V at slow, 125 C, above the 3.0 V supply (open).
     - ``late_vdd``, ``late_vddd`` and ``supply_dips`` at every corner
       (rows ``late_vdd_error``, ``late_vddd_error``,
       ``late_vddd_ready_early``, ``late_vddd_rest``, ``sag_error``,
       ``dip_short_error``, ``dip_long_error``); ``seq_bench`` with the
       planted fault ``logic_park_n1``; block deck ``vddwatch``.
   * - E3
     - The supply-order benches stopped with the d_cosim time reversal when
       VDD ramped after EN, the kit-cell late-VDD run passed signoff's
       150-minute limit, and the kit-cell ``powerdown`` run was CI's
       critical path at 22 minutes.
     - high
     - The transient benches run the flow's final netlist as XSPICE digital
       gates with the kit's Liberty delays at each corner's VDDD, and the
       kit cells stay only where their current counts.
     - ``seq_forms`` (block deck, outside CI) runs both forms side by side.
       Alone, the XSPICE form opens the clamp within 2 ns of the kit cells at
       slow; in one deck with them it counts about every other edge (open,
       ``seq-forms`` in the pending list). ``late_vdd``,
       ``late_vddd`` and ``supply_dips`` at every corner in CI; the run time
       of ``.ci/run`` in the README.
   * - W1
     - In the ``wakeup`` runs with the extracted core, LSHIFT's boost fired
       four to five times while CLAMP was high, with U up to 1.0 V against
       its final 0.86 to 0.91 V. The boost device outran the 155 ns lead of
       the state capacitors, so U fell back below the detector's trip point.
     - low
     - Mended: the boost device MNW goes from 2/1 to 2/6 um. It fires once at
       every corner, U never passes its final value, and U settles 3.06 us
       (tt) and 3.58 us (slow) after EN, as before.
     - ``wakeup`` at every corner (rows ``wakeup_settle``,
       ``wakeup_ready_error``).
   * - W2
     - At the clamp release U and VOUT dip by 42 to 56 mV for about 50 ns,
       with a 4 mV tail that settles over 1.5 us. About 46 fF of CLAMP wiring
       in the drawn core couples onto VU and V2; the switches alone give 4 to
       6 mV on the schematic core.
     - low
     - Kept: the dip adds about 0.4 us to the settling (7.8 us after EN at
       tt against 20 us) and ends 6 us before READY, whose error stays below
       0.01 %. The cure is in the core's layout (CLAMP routed away from VU and
       V2, or shielded), which the next drawing of the core takes up.
     - ``wakeup`` at every corner (rows ``wakeup_settle``,
       ``wakeup_ready_error``).
   * - S1
     - The datasheet claimed unity gain at codes 0000, 0001, a safe slow VDD
       ramp with EN high, direct drive of a switched sampling capacitor;
       overload rows lacked codes.
     - low
     - Wording narrowed.
     - None; ``make crossings`` runs overload at 5, 12.
