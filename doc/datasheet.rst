================
Husmo datasheet
================

1 Description
=============

Husmo is an 8-bit current-output DAC for bias and trim, placed beside the
standard cells on the 1.2 V core supply of an IHP SG13G2 chip. It sinks
code/256 of a 20 uA reference from the node of its next stage. Its weights
and switches are one M-2M current-division ladder of long-channel
sg13_lv_nmos units (15 um / 3 um). The first two stages carry dummy ladders,
so that both branches of each of those stages hold the same devices at the
same potentials and their velocity-saturation errors cancel. A replica sets
the ladder gate voltage VG for a fixed inversion level, the dump node follows
the thermal voltage, and an OTA with the output cascode MC holds the sum node
at the dump potential. Every figure is untrimmed, for supplies from 1.08 V to
1.32 V and temperatures from -40 C to 125 C.

1.1 Block diagram
-----------------

The reference sink draws 20 uA out of IREF at the ladder's source end. Each
stage passes its bit's share to SUM or to DUMP, and MC returns the SUM share
from OUT.

.. code-block:: text

       OUT (from the next stage)               VDD
        |                                       |
     husmo_cascode MC <-- VC -- husmo_ota   husmo_bias --> bias currents
        |                      |      |         |
       SUM --------------------+      +------ DUMP <-- husmo_dumpref
        |                                       |
     husmo_ladder: 8 M-2M stages, dummy ladders on stages 1 and 2
        |          gates GS[7:0], GD[7:0]       VG <-- husmo_gatebias
       IREF              ^
        |          husmo_drivers (pull-ups on VG) <-- B[7:0] <-- husmo_reg
     20 uA reference sink

1.2 Ports
---------

The DAC core husmo has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Type
     - Function
   * - VDD
     - supply
     - core supply, 1.08 V to 1.32 V
   * - VSS
     - supply
     - ground
   * - IREF
     - reference
     - ladder input, from which an external sink draws the 20 uA reference
   * - OUT
     - output
     - sinks code/256 of the reference from the next stage
   * - B[7:0]
     - input
     - code at VDD levels, B7 is the most significant bit

The code register husmo_reg drives B[7:0]. It is written in SystemVerilog,
goes through the kit's stock OpenROAD flow, and its synthesised netlist of
the kit's standard cells drives the DAC in the whole-circuit function bench.
Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Type
     - Function
   * - CLK
     - input
     - clock
   * - RST_N
     - input
     - asynchronous reset, active low, sets B to 8'h80
   * - LOAD
     - input
     - load strobe, B takes CODE on a rising CLK edge while LOAD is high
   * - CODE[7:0]
     - input
     - next code
   * - B[7:0]
     - output
     - code held for the DAC

2 Electrical characteristics
============================

Every row is judged at the three corners below. A row that sweeps supply,
temperature, output voltage or ramp time is judged at every point of its
sweep at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs

The figures come from run H, which is ``bash .ci/run`` on a clean clone of
commit 101d133 with an empty HOME, 2026-12-25 (25 minutes, SIGNOFF OPEN for
the whole circuit, SIGNOFF PASS for the drawn ladder and drivers). Its run
folders hold every waveform behind the tables and plots. Every figure that
it shares with run G, the clean-clone run of commit a3c7802 before the
register and the model were added, is the same to the printed digit, except
those of the function bench, which now loads its codes through the
register. The whole-circuit benches simulate the
capacitance-only extraction of the drawn ladder and drivers with every other
block from its schematic, marked "extracted core" below. The block benches
simulate schematics. In the tables, Min and Max are the least and greatest
figures over the corners and sweep points, and Typ is the tt figure (for a
swept row, the worst point at tt). A figure that misses its limit is marked
missed, and a figure that no run gave is written as not reached, with the
reason below the table.

2.1 Specification rows
----------------------

The specification's rows and their locked limits are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 10 16 14

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Source
   * - DNL, all 256 codes
     - 0.7 LSB
     - 0.0040 LSB (tt)
     - 0.0040 LSB
     - not reached (a), 0.0311 LSB at fast_hot
     - run H, extracted core
   * - Endpoint INL, all 256 codes
     - 1 LSB
     - 0.0097 LSB (tt)
     - 0.0097 LSB
     - not reached (a), 0.0342 LSB at fast_hot
     - run H, extracted core
   * - Endpoint INL, stretch goal
     - 0.5 LSB
     - as above
     - as above
     - not reached (a)
     - run H, extracted core
   * - Endpoint INL, each of 20 mismatch samples at tt and slow_cold
     - 1 LSB
     - 0.139 LSB (tt)
     - not reached (b), 0.418 LSB in 17 samples
     - not reached (b)
     - run H, extracted core
   * - Full-scale error against 255/256 of the reference, over supply,
       temperature and OUT
     - 2 %
     - 0.110 %
     - 0.169 %
     - 0.196 % (slow_cold)
     - run H, extracted core
   * - Midscale carry settling to 0.5 LSB, worse direction
     - 1 us
     - 0.48 us (tt)
     - 0.48 us
     - 0.68 us (fast_hot)
     - run H, extracted core
   * - Loop phase margin, worst of 11 codes
     - 55 deg min.
     - 58.3 deg (fast_hot)
     - 71.8 deg
     - 77.2 deg (slow_cold)
     - run H, extracted core
   * - VG rail phase margin, worst of codes 0, 128, 255
     - 55 deg min.
     - 60.1 deg (fast_hot)
     - 64.0 deg
     - 67.4 deg (slow_cold)
     - run H, extracted core
   * - Supply current, worst of codes 0, 128, 255, tt only
     - 80 uA
     -
     - 46.9 uA (code 0)
     -
     - run H, extracted core
   * - Start-up to 0.5 LSB after 1 us and 1 ms ramps
     - 50 us
     - 0 us (1 ms ramps)
     - 8.1 us
     - 37.7 us (fast_hot, 1 us)
     - run H, extracted core
   * - Whole circuit, 40 codes every 2 us, worst settled error, tt only
     - 6.1 LSB
     -
     - 2.75 LSB
     -
     - run H, extracted core
   * - Whole circuit, as above, every corner
     - 6.1 LSB
     - 1.60 LSB (slow_cold)
     - 2.75 LSB
     - 5.72 LSB (fast_hot)
     - run H, extracted core
   * - Worst-code INL, model against transistors, tt only
     - 0.2 LSB
     -
     - 0.0013 LSB
     -
     - run H, model and extracted core
   * - INL shift under a forced sum-to-dump offset of -3 and +3 mV,
       ngspice against the model
     - 0.2 LSB
     - 0.0004 LSB (tt, +3 mV)
     - 0.0005 LSB
     - 0.0020 LSB (fast_hot, -3 mV)
     - run H, model and extracted ladder
   * - Share of 1000 model mismatch samples with INL within 1 LSB,
       stretch goal
     - 99 % min.
     - 100 %
     - 100 %
     - 100 %
     - run H, model
   * - Register bench against its reference model, failed checks
     - 0
     -
     - 0
     -
     - run H, register
   * - Clock cycles checked by the register bench
     - 1000 min.
     -
     - 2000
     -
     - run H, register
   * - Register outputs unknown after reset, in Icarus
     - 0
     -
     - 0
     -
     - run H, register
   * - Worst setup slack of the routed register, slow and fast corners
     - 0 ns min.
     -
     - 14.74 ns (slow)
     -
     - run H, register flow
   * - Worst hold slack of the routed register, slow and fast corners
     - 0 ns min.
     -
     - 0.061 ns (fast)
     -
     - run H, register flow
   * - Violations left after detailed routing of the register
     - 0
     -
     - 0
     -
     - run H, register flow

A limit without "min." is a maximum, of the magnitude for DNL and INL. The
notes of the table are as follows.

(a) The slow_cold linearity sweep did not finish within its 6-minute limit,
because nearly every code step there needs ngspice's gmin stepping
(doc/failures.rst 2.5).

(b) At tt, samples 1 and 7 did not finish, and sample 11 read 3.68 LSB at an
operating point that ngspice's transient fallback left unsettled. No
slow_cold sample finished. The 17 other tt samples give 0.139 to 0.418 LSB.

2.2 Project rows
----------------

The project's own rows cover the design-review cases and the block budgets.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 10 16 14

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Source
   * - VC margin inside 0.1 V to VDD - 0.3 V, every code
     - 0 mV min.
     - not reached (a), 54 mV at fast_hot
     - 177 mV
     - 177 mV (tt)
     - run H, extracted core
   * - SUM - DUMP, every code
     - 100 uV
     - 19 uV (tt)
     - 19 uV
     - not reached (a), 48 uV at fast_hot
     - run H, extracted core
   * - IREF, DC, every code
     - 50 mV min.
     - not reached (a), 88.8 mV at tt
     - 88.8 mV
     - 100.2 mV (fast_hot)
     - run H, extracted core
   * - IREF during the midscale carry
     - 50 mV min.
     - 62.0 mV (slow_cold)
     - 64.1 mV
     - 72.9 mV (fast_hot)
     - run H, extracted core
   * - IREF in the start-up ramps, once the output carries its code
     - 50 mV min.
     - 30.0 mV (fast_hot, 1 us), missed
     - 84.5 mV
     - 101.4 mV (fast_hot, 1 ms)
     - run H, extracted core
   * - Bit-7 switch gate edge, 10 to 90 %, during the carry
     - 20 ns
     - 9.0 ns (fast_hot)
     - 12.0 ns
     - 19.4 ns (slow_cold)
     - run H, extracted core
   * - Drain-end I_REF/I_Dsat of a ladder copy
     - 0.85 to 0.95
     - 0.888 (fast_hot)
     - 0.907
     - 0.919 (slow_cold)
     - run H, schematic
   * - VG rail output resistance
     - 1300 Ohm
     - 931 Ohm (tt)
     - 931 Ohm
     - 1008 Ohm (fast_hot)
     - run H, schematic
   * - VG recovery time constant after a 5 pC step
     - 0.1 us
     - 0.056 us (fast_hot)
     - 0.060 us
     - 0.072 us (slow_cold)
     - run H, schematic
   * - Gate-bias generator current
     - 25 uA
     - 9.4 uA (slow_cold)
     - 12.4 uA
     - 16.8 uA (fast_hot)
     - run H, schematic
   * - Dump follower current over a 0 to 20 uA dump load
     - 0.1 uA min.
     - 0.59 uA (slow_cold)
     - 0.78 uA
     - 1.20 uA (fast_hot)
     - run H, schematic
   * - Dump reference current at code 0
     - 24 uA
     - 22.03 uA (slow_cold)
     - 22.38 uA
     - 23.04 uA (fast_hot)
     - run H, schematic
   * - Bias core current
     - 6 uA
     - 1.98 uA (slow_cold)
     - 2.47 uA
     - 2.91 uA (fast_hot)
     - run H, schematic
   * - OTA open-loop DC gain
     - 70 dB min.
     - 71.2 dB (fast_hot)
     - 82.2 dB
     - 82.2 dB (tt)
     - run H, schematic
   * - OTA current
     - 14 uA
     - 8.9 uA (slow_cold)
     - 10.6 uA
     - 13.3 uA (fast_hot)
     - run H, schematic
   * - Full-scale step settling to 0.5 LSB, worse direction
     - 2 us
     - 2.42 us (slow_cold), missed
     - 2.47 us, missed
     - 2.52 us (fast_hot), missed
     - run H, extracted core
   * - IREF during the full-scale steps
     - 50 mV min.
     - 50.8 mV (fast_hot)
     - 58.4 mV
     - 63.5 mV (slow_cold)
     - run H, extracted core
   * - Output beyond its final value after a full-scale step, of full scale
     - 25 %
     - 59.6 % (slow_cold), missed
     - 60.5 %, missed
     - 60.5 % (tt), missed
     - run H, extracted core
   * - DNL at all 256 codes, nominal, with the loop's systematic offset
     - 0.7 LSB
     - 0.0031 LSB (slow_cold)
     - 0.0042 LSB
     - 0.0106 LSB (fast_hot)
     - run H, model
   * - Endpoint INL at all 256 codes, nominal, as above
     - 1 LSB
     - 0.0038 LSB (slow_cold)
     - 0.0110 LSB
     - 0.0246 LSB (fast_hot)
     - run H, model

The drawn blocks also pass rows of their own in run H. The extracted ladder
alone, with SUM and DUMP held at the corner's dump potential, gives DNL of
0.0040 to 0.0074 LSB against 0.7 LSB. The extracted drivers alone give bit-7
edges of 4.2 to 9.1 ns against 20 ns at the lowest VG.

3 Typical curves
================

The curves of sections 3.1 to 3.5 are drawn by ``scripts/plots.py`` from the
run folders of run H (build/signoff/husmo/spec of its clone)::

   make plots RUN_NAME="run H" \
        PLOTS="linearity:tt,fast_hot settling step startup yield agreement"

3.1 Linearity
-------------

DNL and endpoint INL of the whole circuit against code are shown at tt and
fast_hot. The slow_cold sweep did not finish, so it has no curve. At
fast_hot the DNL dips by up to 0.031 LSB where bit 5 turns on (codes 32, 96,
160 and 224). The ladder alone does not show these dips (0.0074 LSB at
fast_hot, section 2.2).

.. figure:: linearity.png

   DNL and endpoint INL, extracted core, run H.

3.2 Midscale carry
------------------

The carry from code 127 to 128 toggles every bit. The output error after
each edge is shown against the 0.5 LSB band, with the final value taken from
a DC run of the same deck. The output passes through the band once at tt
and fast_hot and twice at slow_cold before it enters it for good, within
0.68 us of the edge.

.. figure:: settling.png

   Midscale carry into the 2 pF node, extracted core, run H.

3.3 Full-scale step
-------------------

The step from code 0 to 255 at 1 us and back at 5 us is shown with IREF.
VC must rise about 0.22 V before MC takes the full-scale current, and the
ladder meanwhile pulls SUM below DUMP. Recharging SUM and the ladder gives
the overshoot to about 32 uA, 60 % of full scale, and the settling time of
2.42 to 2.52 us (doc/failures.rst 2.1). The step back to code 0 settles in
0.29 to 0.86 us. IREF is lowest 0.64 to 0.75 us after the step to code 0.

.. figure:: step.png

   Full-scale steps, extracted core, run H.

3.4 Start-up
------------

The supply ramps from zero to its corner value in 1 us, starting at 1 us,
with the code at 128. At tt and slow_cold the output first reaches its code
current 4.8 us and 3.4 us after the ramp ends, and it settles to 0.5 LSB
after 8.1 us and 6.7 us. When the loop first closes, the output current
peaks at 86 uA (tt) and 56 uA (slow_cold) for about 0.1 us. At fast_hot the
output comes up with the supply, but the OTA then stalls from about 10 us to
32 us while its sink bias settles. The output drops to 0.25 uA, IREF falls
to 30 mV, and the output settles 37.7 us after the ramp ends
(doc/failures.rst 2.7). With a 1 ms ramp the output is settled when the
ramp ends at every corner.

.. figure:: startup.png

   Start-up after a 1 us ramp, extracted core, run H.

3.5 Model
---------

The model (``husmo/model.py``) composes the ladder from one-stage benches of
its own stages, run at each corner by the model's benches themselves. Each
stage gives its split, the secant sensitivity of its leg to the potential at
its top for -3 and +3 mV, the small-signal terms of its nodes, and its gm/ID
(de Haan et al., sections "Operation principle", "Second order effects" and
"Offset"). Unit mismatch comes from the kit's A_VT and A_beta through the
composite rule (section "Mismatch"), and the OTA's random offset (107 uV
sigma, from its input pair's area) acts through the same offset network.
The stage benches take the ladder's schematic, and the ladders that the
model is compared with are extracted.

At tt the model's worst-code INL is 0.0110 LSB against the transistors'
0.0097 LSB, and the two curves differ by 0.0074 LSB at most at one code
(code 207). An offset of -3 or +3 mV forced between SUM and DUMP moves the
INL of the extracted ladder by up to 1.62 to 1.82 LSB, and the model gives
that shift within 0.0021 LSB at every code and corner. Of 1000 seeded
mismatch samples per corner, every one lies within 1 LSB. The worst sample
reads 0.573 LSB at tt, 0.692 LSB at slow_cold and 0.457 LSB at fast_hot,
and the median 0.229, 0.284 and 0.176 LSB. At tt, 17 of the 20 transistor
samples give 0.139 to 0.418 LSB (section 2.1, note b).

.. figure:: agreement.png

   Endpoint INL of the model against the whole circuit at tt, run H.

.. figure:: yield.png

   Worst endpoint INL of 1000 model samples at each corner, run H.

3.6 Drawn core
--------------

The layout of the ladder (113.1 um x 305.8 um) is shown below, drawn by
``scripts/layout_png.py`` from the GDS of ``make gds``. The composites of
stages 1 to 3 and of the first dummy stages are placed point-symmetric about
the centre of the array, and the tails of the main and dummy ladders mirror
each other row by row.

.. figure:: layout.png

   Drawn ladder.

4 Output noise
==============

ngspice has no periodic noise analysis, and its devices are silent in
transient. The output noise is therefore an estimate from ngspice's
``.noise`` of the whole circuit at code 128, made by the model bench at each
corner, and given below in LSB rms (1 LSB is 78.1 nA).

.. list-table::
   :header-rows: 1

   * - Output noise current at code 128, estimate
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - 10 Hz to 100 kHz
     - 0.0085 LSB
     - 0.0061 LSB
     - 0.0090 LSB
     - run H, ``.noise``, schematic and extracted core
   * - 10 Hz to 1 MHz
     - 0.203 LSB
     - 0.172 LSB
     - 0.329 LSB
     - run H, ``.noise``, schematic and extracted core

At tt the density falls from 15 pA/rtHz at 10 Hz to about 1.5 pA/rtHz near
7 kHz and rises above 100 kHz to 29 pA/rtHz at 1 MHz, so the wide band is
set by the noise above 100 kHz, most likely that of the regulated-cascode
loop. Its source was not traced. The next stage's own bandwidth decides how
much of it counts.

5 Area
======

The area of each block is given below. The drawn blocks give the bounding box
of their layout, and the others the estimate of ``make area`` (device
footprints, MOS doubled for wiring and wells, capacitors as drawn).

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - husmo_ladder
     - 34,580
     - drawn, 113.1 um x 305.8 um
   * - husmo_drivers
     - 3,942
     - drawn, 151.7 um x 26.0 um
   * - husmo_gatebias
     - 47,176
     - estimate
   * - husmo_dumpref
     - 6,346
     - estimate
   * - husmo_ota
     - 15,327
     - estimate
   * - husmo_cascode
     - 1,326
     - estimate
   * - husmo_bias
     - 5,386
     - estimate
   * - husmo
     - 114,083
     - sum, before the top-level wiring
   * - husmo_reg
     - 722
     - run H, register flow, standard cells placed in a 65 um x 65 um core

The eight MIM capacitors of the VG rail (67 pF) take 45,000 um2, more than the
drawn ladder.

6 Application
=============

6.1 Reference
-------------

An external sink must draw 20 uA out of IREF. The ladder holds IREF about
0.1 V above VSS, and the sink must keep working down to 50 mV, which is the
lowest IREF that the rows accept. The benches give the reference through
50 MOhm and 0.5 pF of mirror output. IREF falls to 50.8 mV during a
full-scale step and to 30.0 mV during a 1 us supply ramp at fast_hot
(section 2.2), where a real sink can drop out.

6.2 Output
----------

OUT must be held by the next stage anywhere from 0.5 V to VDD - 0.1 V. The
benches load it with 2 pF through 1 kOhm. The output current flows into OUT.

6.3 Code 0
----------

Code 0 does not give zero current. A keep-alive sink in the OTA holds MC on,
so that the loop stays closed at code 0 and leaves it without railing VC.
The sink adds 0.40 LSB at tt, 0.47 LSB at slow_cold and 0.45 LSB at
fast_hot to every code (step bench, run H). Endpoint INL and DNL do not see
it.

6.4 Reset code
--------------

husmo_reg resets to 8'h80, so the DAC gives midscale (10 uA plus the code-0
offset) until the first load. The start-up figures of section 3.4 are taken
at this code.

7 Changes against the micron-scale ladder
=========================================

The ladder follows K. Bult and G.J.G.M. Geelen, "An inherently linear and
compact MOST-only current division technique", which was published in
micron-scale CMOS. P.E. de Haan et al., "Analysis of a current mode
MOST-only D-A converter", gives its error sources. Three properties of the
130 nm process and of this supply and temperature range changed the design.

7.1 Velocity saturation and the dummy ladders
---------------------------------------------

Velocity saturation breaks the current division, and its error in a stage
grows with I_REF/I_Dsat (de Haan et al., section "Second order effects").
Short channels make it larger, so the unit is 3 um long, and stages 1 and 2
carry dummy ladders in place of their output legs, as that section proposes.
Run S compares the ladder alone with and without them. It is ``signoff sim
signoff/husmo_ladder.toml ladder --schematic`` at the three corners, run
outside CI in two copies of commit 60f77a2 (circuits as in a3c7802) under
``build/``. In one copy the dummy ladders of stages 1 and 2 are replaced by
plain legs, each a 2 x 2 composite with its switch pair as in stage 3. The
results are given below. Without the dummy ladders the worst DNL is at code
128, the split of stage 1.

.. list-table::
   :header-rows: 1

   * - Ladder alone, schematic, run S
     - tt
     - slow_cold
     - fast_hot
   * - DNL, with dummy ladders
     - 0.0049 LSB
     - 0.0040 LSB
     - 0.0074 LSB
   * - DNL, plain legs
     - 0.094 LSB
     - 0.047 LSB
     - 0.113 LSB
   * - Endpoint INL, with dummy ladders
     - 0.0034 LSB
     - 0.0026 LSB
     - 0.0056 LSB
   * - Endpoint INL, plain legs
     - 0.047 LSB
     - 0.023 LSB
     - 0.056 LSB

7.2 Overdrive at 1.08 V and the replica-held inversion level
------------------------------------------------------------

At 1.08 V the ladder cannot run in strong inversion with useful headroom.
The sum and dump ends sit near pinch-off in moderate inversion, where the
division still holds while I_REF stays under I_Dsat (de Haan et al., section
"Operation principle"). The error from a sum-to-dump offset grows as the
overdrive falls (section "Offset"), so the inversion level must not drift
with the corner. A fixed VG or a fixed replica current would let it move, so
husmo_gatebias sets VG from a replica of the unit with its source at DUMP,
fed from a specific-current reference built from the same unit type. VG
then moves by about 0.1 V over the corners while the drain-end I_REF/I_Dsat
stays within 0.888 to 0.919, as listed below.

.. list-table::
   :header-rows: 1

   * - Gatebias bench, schematic, run H
     - tt
     - slow_cold
     - fast_hot
   * - VG
     - 0.451 V
     - 0.501 V
     - 0.404 V
   * - Drain-end I_REF/I_Dsat
     - 0.907
     - 0.919
     - 0.888

The drivers' pull-ups run from VG, so the bit-7 switch gate edge is slowest
at slow_cold (19.4 ns against 20 ns, section 2.2).

7.3 Temperature span and the dump node
--------------------------------------

The ladder drops about five thermal voltages from DUMP to IREF, so a dump
potential set by a diode, which falls with temperature, would leave IREF
under the reference sink's 50 mV when hot. husmo_dumpref sets DUMP from a
diode-connected branch at high current density driving a low-density
follower, so DUMP rises with the thermal voltage. IREF then stays near
0.1 V at every corner, as listed below. The DC IREF of the whole circuit at
slow_cold is not reached, because its sweep did not finish, and the ladder
bench gives it there with SUM and DUMP held at the corner's dump potential.

.. list-table::
   :header-rows: 1

   * - Run G
     - tt, 27 C
     - slow_cold, -40 C
     - fast_hot, 125 C
   * - DUMP over a 0 to 20 uA dump load (dumpref bench, schematic)
     - 0.219 to 0.248 V
     - 0.199 to 0.224 V
     - 0.258 to 0.290 V
   * - IREF, DC, every code (ladder bench, extracted ladder)
     - 100.7 mV
     - 98.8 mV
     - 112.6 mV
   * - IREF, DC, every code (linearity bench, extracted core)
     - 88.8 mV
     - not reached
     - 100.2 mV
   * - IREF during the midscale carry (extracted core)
     - 64.1 mV
     - 62.0 mV
     - 72.9 mV
