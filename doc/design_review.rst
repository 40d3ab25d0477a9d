==========================
Husmo design review record
==========================

1 Scope
=======

The plan was reviewed before any circuit was designed, against the
requirements and the locked limits alone. Each finding below is a case worked
through the plan by hand, with the fix that the design now carries and the run
that shows it. A second reading of the plan added the cases S1 to S3, a review
of the first whole circuit R13 to R19, and a review of the complete circuit
with its drawn ladder and drivers R20 to R28. A finding
whose run still fails at a corner stays in this table and is listed in
``signoff/pending`` with its figure.

2 Findings
==========

The table gives each finding, its severity, the fix and the run or row that
covers it. Rows are named as ``BENCH.FIGURE`` of ``signoff/husmo.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A folded cascode stops near 0.35 V, but MC needs VC near 0.15 V at
       code 1 and fast_hot, and 0.78 V at code 255 and slow_cold. The loop
       rails and the low codes read 3 to 13 LSB high.
     - serious
     - Common-source output stage with Miller cap_cmim (VC from 0.1 V to
       VDD - 0.3 V), MC with W/L of 10 or more.
     - ``linearity.vc_margin_mv`` (at least 0) and
       ``linearity.sum_dump_max_uv`` (at most 100) at every code and corner
   * - R2
     - A PMOS copy of the bias current gives 15 to 18 uA at slow_cold, less
       than the 20 uA that the ladder draws from DUMP at code 0, so DUMP
       collapses.
     - serious
     - NMOS source follower from VDD delivers the dump share on demand above
       a 2 uA keep-alive sink.
     - ``dumpref.ifollow_min_ua`` (above 0) over a 0 to 20 uA load;
       ``supply.idd_c0_ua``
   * - R3
     - A diode-set DUMP falls with temperature while the ladder drop rises
       with it, so IREF goes under 50 mV at fast_hot and VC runs out at
       slow_cold.
     - serious
     - DUMP is set by a high-density diode against a low-density follower, so
       it follows UT.
     - ``linearity.iref_min_mv`` (at least 50), ``linearity.vdump_min_mv``,
       ``linearity.vdump_max_mv``, ``fullscale`` at every supply, temperature
       and output voltage
   * - R4
     - A VG window of 0.60 to 0.95 V puts the drain ends into strong
       inversion (offset sensitivity 1.1 LSB/mV) and leaves the driver
       pull-ups 0.1 V of overdrive.
     - serious
     - The replica sets the drain-end I_REF/I_Dsat (0.85 to 0.95); pull-downs
       take VDD-level B and not-B, pull-ups are PMOS on VG sized for the
       lowest VG.
     - ``gatebias.idsat_ratio`` (0.85 to 0.95);
       ``settling.drive_edge_ns`` (at most 20, bit-7 group, every corner)
   * - R5
     - A beta-multiplier current does not track the unit's specific current,
       so the drain-end inversion level moves by -40 % to +90 % over corners.
     - serious
     - husmo_bias is a specific-current reference with a triode NMOS of the
       unit type as its resistor.
     - ``gatebias.idsat_ratio`` at the three corners (spread printed)
   * - R6
     - Fixed INL shares of 0.60 LSB and a sigma of 0.29 LSB pass all 20
       mismatch samples with 3 to 17 % confidence.
     - serious
     - 2 x 2 composites on stages 1 to 3 and the first dummy stages, OTA
       offset sigma 0.13 mV.
     - ``mismatch.inl_abs_max_lsb`` (20 samples at tt and slow_cold)
   * - R7
     - The phase margin is lowest where gm of MC equals the ladder's
       conductance at SUM (codes 8 to 16), not at codes 1, 128 or 255.
     - serious
     - C_SUM of 2 pF or less, crossover 1.5 to 3 MHz at midscale, loop bench
       sweeps codes 1, 2, 4, 8, 12, 16, 32, 85, 128 and 255.
     - ``loop.phase_margin_deg`` (worst code, every corner)
   * - R8
     - A core that never starts gives a settled output at once and a near-zero
       supply current, so startup, settling and supply could pass a dead
       circuit.
     - serious
     - Every bench checks its final values against the ideal code current and
       prints a failing figure (999, or 0 for a margin) otherwise; ramps start
       from a true zero state.
     - ``husmo.post`` liveness checks, tested in ``tests/test_post.py``
   * - R9
     - A model that takes its offset sensitivity from ladder runs compares the
       ladder with itself.
     - serious
     - The model builds the sensitivity from one-stage benches.
     - ``offset.inl_shift_gap_lsb`` (at most 0.2); the planted model copy
       with every stage's sensitivity doubled fails it
   * - R10
     - The mismatch and function runs as first planned take hours of CPU.
     - minor
     - One DC sweep of all codes, loads only at each code change.
     - CI log, time of each bench
   * - R11
     - Capacitance-only extraction hides a SUM or DUMP bus drop of 0.2 mV.
     - minor
     - Buses of 1 Ohm or less, MC and the OTA tapped at the current centroid.
     - one R and C extraction of the ladder alone, run outside CI (README
       section 2, doc/failures.rst 3.2 and 3.4)
   * - R12
     - A 1.5 kOhm rail with 80 pF recovers in 0.12 us before the newly-on
       gates are counted.
     - minor
     - Rail output resistance 1.3 kOhm or less and 0.1 us with every
       capacitance on VG.
     - ``gatebias.rout_ohm`` (at most 1300), ``gatebias.tau_us`` (at most
       0.1), ``settling.vg_droop_mv``
   * - S1
     - The dnl, inl and settling rows need the extracted ladder, but the
       decks of ``signoff/husmo.toml`` instantiate the schematic ladder.
     - serious
     - The ladder gets its layout key once drawn, and signoff then simulates
       its extracted netlist in the same decks.
     - the layout keys of ``signoff/husmo.toml``; every whole-circuit deck
       simulates the extracted ladder and drivers
   * - S2
     - A 100 mV VG droop during the carry pulls IREF toward zero, and an
       ideal bench sink hides the dropout.
     - serious
     - The settling bench draws the reference through an NMOS mirror and
       reports the lowest IREF.
     - ``settling.iref_min_mv`` (at least 50)
   * - S3
     - A core without its start-up branch can settle in the dead state in the
       DC run too, so agreement with the DC run proves nothing.
     - serious
     - The DC final value must also lie within 2 % of full scale plus 1 LSB of
       the ideal code current.
     - ``startup`` and ``settling`` liveness in ``husmo.post``; the planted
       bias core without start-up fails ``startup``
   * - R13
     - The loop deck combined its two injections as (Tv Ti - 1)/(Ti + 1),
       which is the OTA's unloaded gain. The true margin at code 128 was
       26 deg at tt and 5 deg at slow_cold, with the OTA's output-stage pole
       at the crossover, and the carry rang at 2.4 to 3 MHz.
     - serious
     - Middlebrook's (Tv Ti - 1)/(Tv + Ti + 2) in ``husmo.measure``, tested
       on a loaded break; a code without a crossover fails the row; the loop
       is re-compensated.
     - ``loop.phase_margin_deg`` (at least 55, ten codes, every corner),
       ``settling.settle_us``
   * - R14
     - At code 0 no current flows in MC, so VC rails and SUM floats. A step
       to code 255 then drives IREF to -17 mV and the output to 56 uA, and
       it settles only after 3.4 to 5.9 us.
     - serious
     - MC keeps conducting at code 0, so the loop never opens.
     - ``step.settle_us`` (at most 2), ``step.iref_min_mv`` (at least 50),
       ``step.overshoot_pct`` (at most 25), every corner; function bench
       with a code every 2 us
   * - R15
     - One pending key covered every row of the specification check, so any
       miss, even of a met row, ended as SIGNOFF OPEN.
     - serious
     - Each pending row names its own row and the corner and figure that
       miss; met rows have none.
     - ``signoff/pending``; the planted bias core without start-up fails CI's
       sign-off run
   * - R16
     - At -40 C the OTA needed gmin stepping and the whole circuit fell back
       to a transient operating point, so the slow_cold sweeps and mismatch
       samples ran past their limit.
     - serious
     - Every block bench converges at every corner without the fallback,
       and the loop and rail benches step gmin by a factor of 100, which
       keeps them off it. Open for the whole-circuit sweep at slow_cold,
       where the drivers' flips need gmin stepping at nearly every code
       (``doc/failures.rst`` 2.5).
     - ``linearity`` and ``mismatch`` at slow_cold within their run limit
       (listed in ``signoff/pending``), no transient-fallback note in the
       sign-off log
   * - R17
     - The 80 um / 4 um mirror sink of the transient benches carried
       18.3 uA at the 96 mV that IREF rests at, out of saturation.
     - minor
     - Every bench gives a 20 uA reference within 1 % with 50 MOhm and
       0.5 pF, and the lowest IREF is judged against 50 mV.
     - ``settling.iref_min_mv``, ``step.iref_min_mv``
   * - R18
     - The VG rail's PMOS-pass regulator had no stability row.
     - minor
     - A rail bench measures its loop gain by the same double injection.
     - ``rail.phase_margin_deg`` (at least 55, every corner)
   * - R19
     - The MIM capacitors take about 53,000 um2, three times the ladder.
     - minor
     - None required. Each block's estimated area is given in the README.
     - ``make area``
   * - R20
     - Every code change glitched the wrong way: the switch gates fell in
       0.5 ns and rose in 7 to 47 ns, so a leg was left with both switches
       off, SUM dipped and the carry jumped about +34 LSB before it turned.
       The step post read only one side of the down step.
     - serious
     - Drivers with an NMOS pass device from VG beside the PMOS pull-up and
       weaker pull-downs, so rise and fall match and each leg makes before
       it breaks; every transient post counts excursions on both sides.
       The carry glitch and the step's edge rows stay missed and listed,
       because VG droops with the drivers' charge and follows DUMP on a
       full-scale step (``doc/failures.rst`` 2.14, 2.16).
     - ``step.edge_max_ns`` (at most 20), ``step.edge_ratio`` (at most 2),
       ``settling.glitch_lsb`` (at most 8), ``step.overshoot_pct`` (both
       sides), every corner; ``drivers.ratio`` on the drawn drivers
   * - R21
     - After 255 to 0, VC fell to about 51 mV and the next up step
       overshot 78 %.
     - serious
     - A floor on VC that holds in transients was built and met the row
       at every corner, but each of its four versions failed a slow_cold
       operating point, so it is not kept. Open and listed
       (``doc/failures.rst`` 2.15).
     - ``step.vc_min_mv`` (at least 100) after a 255 to 0 step, every corner
   * - R22
     - DUMP was held by a follower with positive load feedback, whose
       output resistance was negative over most codes, and it took about
       3 us to return after a full-scale step.
     - serious
     - A flipped-voltage follower whose PMOS shunt sources the dump share,
       with no positive feedback and no large gate capacitor.
     - ``dumpref.vdump_span_mv`` (at most 10), ``dumpref.rout_min_ohm``
       (positive), ``dumpref.phase_margin_deg`` (at least 55) over 0 to
       25 uA, every corner
   * - R23
     - The OTA's sink bias took about 12 us to settle and had more than one
       state, and with the drivers' flips the whole-circuit DC sweep at
       -40 C needed gmin stepping at every code and stopped on false
       points.
     - serious
     - Degenerated folded sinks on a strong diode, no kick or pull-down
       helper. At -40 C, and for the mismatch samples, the linearity
       figures come from a transient staircase read at the end of each 2 or
       6 us hold, which agrees with the DC sweep at tt within 0.0062 LSB.
     - ``ota.bias_settle_us`` (at most 1), ``linearity`` at every corner
       within its run limit, ``mismatch`` at tt and slow_cold
   * - R24
     - Stage 1's real and dummy halves do not share a centroid.
     - minor
     - Open for the next piece of work.
     - a centroid check in ``scripts/layout.py``
   * - R25
     - The output noise comes from the bias core through the bias inputs of
       the OTA and the gate-bias generator.
     - minor
     - Open for the next piece of work.
     - a noise bench with a row from 1 kHz to 1 MHz
   * - R26
     - The VG rail capacitor was sized by an edge figure timed against VG
       before the edge.
     - minor
     - Edges are timed against each gate's settled value. The capacitor's
       size stays open for the next piece of work.
     - ``settling.drive_edge_ns``, ``rail.phase_margin_deg``
   * - R27
     - The datasheet's overdrive section gave the wrong direction, and the
       README named one run for all rows.
     - minor
     - Open for the next piece of work.
     - read at the next review
   * - R28
     - Supply rejection has no row.
     - minor
     - Open for the next piece of work.
     - a supply-rejection bench, DC to 100 MHz
   * - R29
     - At ff, 1.08 V, 125 C the folded sinks kept 0.13 V and the loop
       margin read 54.9 deg at code 255.
     - minor
     - A smaller sink degeneration drop leaves the sinks 0.15 V there.
     - ``loop.phase_margin_deg`` of ``crossings/husmo_crossings.toml``,
       both OUT ends
