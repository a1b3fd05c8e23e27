Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan. The table keeps each fault that they showed with a
failing case, its severity, what the design does about it, and the test or run
that covers it. Cases R1 to R11 come from the first review, C1 to C3 from a
second one. "Pending" names the stage that brings a missing test: corners (the
corner and mismatch closure with the core drawn and extracted) or model and
flow (the Verilog-A model, the sequencer bench and its OpenROAD flow).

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
     - Large node-1 mirror and bias copies as separate instances or fingers.
       The first cut still misses (see the pending list).
     - ``offset`` with 30 samples at every corner. Pending (corners): the run
       that prints sigma per source group.
   * - R3
     - The cell and mirror poles raise the cut-off by 5 to 12 %, and a model
       without them misses the agreement row at the fast corner.
     - high
     - The mid code is centred on the measured response; an 8.8 kOhm lead
       resistor in series with each state capacitor cancels the excess phase.
       The model carries one pole per path.
     - ``ac`` and ``trim``. Pending (model and flow): ``model`` against
       ``ac`` at every corner.
   * - R4
     - Slow, -40 C, 3.0 V: a cascode in the expander's stack goes into
       triode at the positive peak.
     - high
     - No cascode in the expander's stack.
     - ``thd`` at every corner. Pending (corners): the geometric-mean cell
       sweep to U + 150 mV at slow and -40 C with every vds - vdsat printed.
   * - R5
     - V1 and V2 sit near 1.1 V when slow and cold, and a plain nMOS cascode
       leaves the integrators leaky.
     - medium
     - Wide-swing cascodes on the state nodes, mirror drains held at about
       0.45 V.
     - Pending (corners): transient at VIN = VCM - 150 mV, slow, -40 C,
       printing vds - vdsat of the mirror outputs.
   * - R6
     - PD and CLAMP had opposite polarities in the sequencer and the clamp,
       and U was undriven while clamped.
     - high
     - One polarity table; LSHIFT charges both capacitors while clamped.
     - ``wakeup`` at every corner. Pending (model and flow): ``seq_bench``.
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
     - Block deck ``hvshift_rest``. Pending (corners): whole-IP runs with VDD
       ramped 30 us after EN and with VDDD ramped late.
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
     - Block deck ``hvshift_cross`` (runs at both widths). Pending (corners):
       ``wakeup`` at that crossing.
   * - R11
     - About 300 runs and a stepping trim search exceed the 30 minute CI aim.
     - medium
     - One trim deck sweeps every code once; faults aim at short benches.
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
     - Project row ``thd_headroom``: ``thd`` at slow, 125 C, 3.0 V and
       code 0, the code with the most bias current.
   * - C3
     - The whole-IP rows are judged on the schematic core, so layout
       capacitance could move Q and the release would still pass.
     - high
     - Not built yet: once drawn, the core's own configuration of kind
       analog runs the whole-IP benches with the extracted core in place and
       holds them to every transistor row of the locked table.
     - Pending (corners): key ``core-layout``.
