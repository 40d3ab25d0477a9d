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

The figures come from run M, which is ``bash .ci/run`` on a clean clone of
commit f352a22 with an empty HOME, 2026-12-26 (22 minutes, green, SIGNOFF
OPEN for the whole circuit, SIGNOFF PASS for the drawn ladder and drivers),
except where a row names run L, the loop bench at the crossing corners on
the circuits of the same commit. The run folders of run M hold every
waveform behind the tables and plots.
The whole-circuit benches simulate the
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
     - 0.0042 LSB (tt)
     - 0.0042 LSB
     - 0.0207 LSB (slow_cold, a)
     - run M, extracted core
   * - Endpoint INL, all 256 codes
     - 1 LSB
     - 0.0041 LSB (tt)
     - 0.0041 LSB
     - 0.0379 LSB (slow_cold, a)
     - run M, extracted core
   * - Endpoint INL, stretch goal
     - 0.5 LSB
     - as above
     - as above
     - as above
     - run M, extracted core
   * - Endpoint INL, each of 20 mismatch samples at tt and slow_cold
     - 1 LSB
     - 0.121 LSB (tt)
     - 0.381 LSB, worst of 20
     - 0.633 LSB (slow_cold)
     - run M, extracted core (b)
   * - Full-scale error against 255/256 of the reference, over supply,
       temperature and OUT
     - 2 %
     - 0.144 % (slow_cold)
     - 0.221 %
     - 0.272 % (fast_hot)
     - run M, extracted core
   * - Midscale carry settling to 0.5 LSB, worse direction
     - 1 us
     - 0.59 us (fast_hot)
     - 0.60 us
     - 0.62 us (slow_cold)
     - run M, extracted core
   * - Loop phase margin, worst of 11 codes
     - 55 deg min.
     - 60.7 deg (fast_hot)
     - 72.7 deg
     - 79.0 deg (slow_cold)
     - run M, extracted core (c)
   * - VG rail phase margin, worst of codes 0, 128, 255
     - 55 deg min.
     - 61.7 deg (fast_hot)
     - 64.7 deg
     - 68.9 deg (slow_cold)
     - run M, extracted core
   * - Supply current, worst of codes 0, 128, 255, tt only
     - 80 uA
     - 
     - 46.1 uA (code 0)
     - 
     - run M, extracted core
   * - Start-up to 0.5 LSB after 1 us and 1 ms ramps
     - 50 us
     - 0 us (1 ms ramps)
     - 17.8 us
     - 17.8 us (tt, 1 us)
     - run M, extracted core
   * - Whole circuit, 40 codes every 2 us, worst settled error, tt only
     - 6.1 LSB
     - 
     - 3.84 LSB
     - 
     - run M, extracted core
   * - Whole circuit, as above, every corner
     - 6.1 LSB
     - 1.58 LSB (slow_cold)
     - 3.84 LSB
     - 5.02 LSB (fast_hot)
     - run M, extracted core
   * - Worst-code INL, model against transistors, tt only
     - 0.2 LSB
     - 
     - 0.0008 LSB
     - 
     - run M, model and extracted core
   * - INL shift under a forced sum-to-dump offset of -3 and +3 mV,
       ngspice against the model
     - 0.2 LSB
     - 0.0004 LSB (tt, +3 mV)
     - 0.0005 LSB
     - 0.0018 LSB (fast_hot, -3 mV)
     - run M, model and extracted ladder
   * - Share of 1000 model mismatch samples with INL within 1 LSB,
       stretch goal
     - 99 % min.
     - 100 %
     - 100 %
     - 100 %
     - run M, model
   * - Register bench against its reference model, failed checks
     - 0
     - 
     - 0
     - 
     - run M, register
   * - Clock cycles checked by the register bench
     - 1000 min.
     - 
     - 2000
     - 
     - run M, register
   * - Register outputs unknown after reset, in Icarus
     - 0
     - 
     - 0
     - 
     - run M, register
   * - Worst setup slack of the routed register, slow and fast corners
     - 0 ns min.
     - 
     - 14.74 ns (slow)
     - 
     - run M, register flow
   * - Worst hold slack of the routed register, slow and fast corners
     - 0 ns min.
     - 
     - 0.061 ns (fast)
     - 
     - run M, register flow
   * - Violations left after detailed routing of the register
     - 0
     - 
     - 0
     - 
     - run M, register flow

A limit without "min." is a maximum, of the magnitude for DNL and INL. The
notes of the table are as follows.

(a) At slow_cold the figure comes from a transient staircase read at the
end of each hold, because nearly every code step of the DC sweep there needs
gmin stepping. At tt the staircase agrees with the DC sweep within
0.0062 LSB at every code (doc/failures.rst 2.13).

(b) The samples take the staircase at both corners. It starts from the
operating point at code 255, or from a supply ramp where that run fails in
ngspice. In run M every sample started from the operating point, and no
figure comes from ngspice's transient fallback.

(c) The loop margin is lowest at the crossing ff, 1.08 V, 125 C with bcs
passives, outside the three corners, where it reads 58.83 deg at code 255
with OUT at VDD - 0.1 V and 58.99 deg with OUT at 0.5 V (run L, extracted
core, the loop bench of ``crossings/husmo_crossings.toml`` at every crossing
on the circuits of commit f352a22, 2026-12-26). ``doc/crossings.rst`` gives
every crossing.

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
     - 87.5 mV (fast_hot)
     - 184.1 mV
     - 229.9 mV (slow_cold)
     - run M, extracted core
   * - SUM - DUMP, every code
     - 100 uV
     - 6.7 uV (tt)
     - 6.7 uV
     - 74.2 uV (slow_cold)
     - run M, extracted core
   * - IREF, DC, every code
     - 50 mV min.
     - 84.4 mV (slow_cold)
     - 97.3 mV
     - 119.1 mV (fast_hot)
     - run M, extracted core
   * - IREF during the midscale carry
     - 50 mV min.
     - 64.4 mV (slow_cold)
     - 76.4 mV
     - 95.2 mV (fast_hot)
     - run M, extracted core
   * - Midscale carry glitch, beyond the band from initial to final value
     - 8 LSB
     - 11.7 LSB (slow_cold), missed
     - 19.8 LSB, missed
     - 24.3 LSB (fast_hot), missed
     - run M, extracted core
   * - IREF in the start-up ramps, once the output carries its code
     - 50 mV min.
     - 73.9 mV (slow_cold)
     - 79.0 mV
     - 101.2 mV (fast_hot)
     - run M, extracted core
   * - Bit-7 switch gate edge, 10 to 90 %, during the carry
     - 20 ns
     - 8.0 ns (tt)
     - 8.0 ns
     - 12.0 ns (fast_hot)
     - run M, extracted core
   * - Drain-end I_REF/I_Dsat of a ladder copy
     - 0.85 to 0.95
     - 0.888 (fast_hot)
     - 0.907
     - 0.919 (slow_cold)
     - run M, schematic
   * - VG rail output resistance
     - 1300 Ohm
     - 964 Ohm (slow_cold)
     - 965 Ohm
     - 1046 Ohm (fast_hot)
     - run M, schematic
   * - VG recovery time constant after a 5 pC step
     - 0.1 us
     - 0.054 us (fast_hot)
     - 0.058 us
     - 0.092 us (slow_cold)
     - run M, schematic
   * - Gate-bias generator current
     - 25 uA
     - 9.4 uA (slow_cold)
     - 12.4 uA
     - 16.8 uA (fast_hot)
     - run M, schematic
   * - DUMP movement over a 0 to 25 uA dump load
     - 10 mV
     - 4.7 mV (slow_cold)
     - 5.5 mV
     - 6.5 mV (fast_hot)
     - run M, schematic
   * - DUMP output resistance, least over 0 to 25 uA
     - 1 Ohm min.
     - 90 Ohm (slow_cold)
     - 102 Ohm
     - 118 Ohm (fast_hot)
     - run M, schematic
   * - Dump loop phase margin, worst over 0 to 25 uA
     - 55 deg min.
     - 56.7 deg (slow_cold)
     - 57.8 deg
     - 58.8 deg (fast_hot)
     - run M, schematic
   * - Dump follower current over a 0 to 25 uA dump load
     - 0.1 uA min.
     - 0.37 uA (slow_cold)
     - 0.47 uA
     - 0.73 uA (fast_hot)
     - run M, schematic
   * - Dump reference current at code 0
     - 24 uA
     - 22.05 uA (slow_cold)
     - 22.53 uA
     - 23.37 uA (fast_hot)
     - run M, schematic
   * - Bias core current
     - 6 uA
     - 1.98 uA (slow_cold)
     - 2.47 uA
     - 2.91 uA (fast_hot)
     - run M, schematic
   * - OTA open-loop DC gain
     - 70 dB min.
     - 71.8 dB (fast_hot)
     - 82.7 dB
     - 82.7 dB (tt)
     - run M, schematic
   * - OTA current
     - 14 uA
     - 8.03 uA (slow_cold)
     - 9.86 uA
     - 12.85 uA (fast_hot)
     - run M, schematic
   * - OTA bias settling
     - 1 us
     - 0.55 us (slow_cold)
     - 0.70 us
     - 0.92 us (fast_hot)
     - run M, schematic
   * - Full-scale steps, settled to 0.5 LSB within 2 us of each edge
     - 2 us
     -
     - not settled at any corner, missed
     -
     - run M, extracted core
   * - Full-scale steps, excursion beyond the band from initial to final value, of full scale
     - 25 %
     - 26.9 % (slow_cold), missed
     - 37.5 %, missed
     - 57.9 % (fast_hot), missed
     - run M, extracted core
   * - IREF during the full-scale steps
     - 50 mV min.
     - 39.7 mV (fast_hot), missed
     - 62.1 mV
     - 62.1 mV (tt)
     - run M, extracted core
   * - VC after the step from 255 to 0
     - 100 mV min.
     - 3.1 mV (fast_hot), missed
     - 101.3 mV
     - 215.2 mV (slow_cold)
     - run M, extracted core
   * - Bit-7 gate edges in the full-scale steps, 10 to 90 %
     - 20 ns
     - 44.5 ns (slow_cold), missed
     - 63.1 ns, missed
     - 71.2 ns (fast_hot), missed
     - run M, extracted core
   * - Bit-7 rise over fall in the full-scale steps
     - 2
     - 5.77 (fast_hot), missed
     - 7.85, missed
     - 7.85 (tt), missed
     - run M, extracted core
   * - DNL at all 256 codes, nominal, with the loop's systematic offset
     - 0.7 LSB
     - 0.0039 LSB (tt)
     - 0.0039 LSB
     - 0.0105 LSB (fast_hot)
     - run M, model
   * - Endpoint INL at all 256 codes, nominal, as above
     - 1 LSB
     - 0.0034 LSB (tt)
     - 0.0034 LSB
     - 0.0242 LSB (fast_hot)
     - run M, model

The drawn blocks also pass rows of their own in run M. The extracted ladder
alone, with SUM and DUMP held at the corner's dump potential, gives DNL of
0.0040 to 0.0074 LSB against 0.7 LSB. The extracted drivers alone give bit-7 edges of
6.3 to 9.3 ns against 20 ns at the lowest VG.

3 Typical curves
================

The curves of sections 3.1 to 3.5 are drawn by ``scripts/plots.py`` from the
run folders of run M (build/signoff/husmo/spec of its clone)::

   make plots RUN_NAME="run M" \
        PLOTS="linearity settling step startup yield agreement"

3.1 Linearity
-------------

DNL and endpoint INL of the whole circuit against code are shown at the
three corners. The slow_cold curve comes from the transient staircase, the
others from the DC sweep. At slow_cold and fast_hot the DNL alternates from
code to code by about 0.01 LSB, the split of the last stage, and the INL
stays within 0.04 LSB.

.. figure:: linearity.png

   DNL and endpoint INL, extracted core, run M.

3.2 Midscale carry
------------------

The carry from code 127 to 128 toggles every bit. The output error after
each edge is shown against the 0.5 LSB band, with the final value taken from
a DC run of the same deck. In the first nanoseconds the output leaves the
band from initial to final value by 11.7 to 24.3 LSB, in both directions,
from the droop of VG as the drivers share their charge with the rail and
from the channel charge of the switches (doc/failures.rst 2.14, 2.16). It
rings once and enters the 0.5 LSB band for good within 0.62 us of the edge.

.. figure:: settling.png

   Midscale carry into the 2 pF node, extracted core, run M.

3.3 Full-scale steps
--------------------

The steps from code 0 to 255 at 1 us, back to 0 at 3 us and to 255 again at
5 us are shown with IREF and VC. On each step to 255 VC must rise about
0.2 V before MC takes the full-scale current, the ladder meanwhile pulls SUM
below DUMP, and the release of the dump load lifts DUMP, and VG with it, by
about 100 mV for about 1 us. The output overshoots by 27 to 58 % of full
scale and is not within 0.5 LSB 2 us after the edge at any corner. After
the step to code 0 at fast_hot, VC falls to ground, MC turns off and IREF
falls to 39.7 mV, so the second step to 255 starts later and overshoots
most. These rows are listed as missed (doc/failures.rst 2.1, 2.11, 2.15,
2.16).

.. figure:: step.png

   Full-scale steps, extracted core, run M.

3.4 Start-up
------------

The supply ramps from zero to its corner value in 1 us, starting at 1 us,
with the code at 128. At fast_hot the output comes up with the supply,
overshoots to about 15 uA and settles 10.4 us after the ramp ends. At tt and
slow_cold the output stays near zero until the loop closes, about 14 us and
11 us after the ramp, and settles 17.8 us and 15.9 us after it. IREF sits
near 35 mV until then and is at least 79.0 mV and 73.9 mV once the output
carries its code current. With a 1 ms ramp the output is settled when the
ramp ends at every corner.

.. figure:: startup.png

   Start-up after a 1 us ramp, extracted core, run M.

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

At tt the model's worst-code INL is 0.0034 LSB against the transistors'
0.0041 LSB, and the two curves differ by 0.0011 LSB at most at one code. An
offset of -3 or +3 mV forced between SUM and DUMP moves the INL of the
extracted ladder by 1.61 to 1.82 LSB, and the model gives that shift
within 0.0018 LSB at every code and corner. Of 1000 seeded mismatch samples
per corner, every one lies within 1 LSB. The worst sample reads 0.566 LSB at
tt, 0.681 LSB at slow_cold and 0.457 LSB at fast_hot, and the median 0.227,
0.283 and 0.175 LSB. The 40 transistor samples of run M read 0.121 to
0.381 LSB at tt and 0.146 to 0.633 LSB at slow_cold.

.. figure:: agreement.png

   Endpoint INL of the model against the whole circuit at tt, run M.

.. figure:: yield.png

   Worst endpoint INL of 1000 model samples at each corner, run M.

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
     - 0.0079 LSB
     - 0.0070 LSB
     - 0.0078 LSB
     - run M, ``.noise``, schematic and extracted core
   * - 10 Hz to 1 MHz
     - 0.179 LSB
     - 0.135 LSB
     - 0.269 LSB
     - run M, ``.noise``, schematic and extracted core

In run H the density at tt fell from 15 pA/rtHz at 10 Hz to about
1.5 pA/rtHz near 7 kHz and rose above 100 kHz to 29 pA/rtHz at 1 MHz, so the
wide band is set by the noise above 100 kHz. The review of the complete
circuit traced it to the bias core, through the bias inputs of the OTA and
the gate-bias generator (review R25, open). The next stage's own bandwidth
decides how much of it counts.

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
     - 14,874
     - estimate
   * - husmo_cascode
     - 1,326
     - estimate
   * - husmo_bias
     - 5,386
     - estimate
   * - husmo
     - 113,630
     - sum, before the top-level wiring
   * - husmo_reg
     - 722
     - run M, register flow, standard cells placed in a 65 um x 65 um core

The eight MIM capacitors of the VG rail (67 pF) take 45,000 um2, more than the
drawn ladder.

6 Application
=============

6.1 Reference
-------------

An external sink must draw 20 uA out of IREF. The ladder holds IREF about
0.1 V above VSS, and the sink must keep working down to 50 mV, which is the
lowest IREF that the rows accept. The benches give the reference through
50 MOhm and 0.5 pF of mirror output. IREF falls to 39.7 mV after a
full-scale step to code 0 at fast_hot (section 2.2), where a real sink can
drop out, and to about 35 mV during the start-up at tt and slow_cold, before
the output first carries its code current (section 3.4).

6.2 Output
----------

OUT must be held by the next stage anywhere from 0.5 V to VDD - 0.1 V. The
benches load it with 2 pF through 1 kOhm. The output current flows into OUT.

6.3 Code 0
----------

Code 0 does not give zero current. A keep-alive sink in the OTA holds MC on,
so that the loop stays closed at code 0 and leaves it without railing VC.
The sink adds 0.56 LSB at tt, 0.39 LSB at slow_cold and 0.84 LSB at
fast_hot to every code (linearity bench, run M). Endpoint INL and DNL do not see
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

   * - Gatebias bench, schematic, run M
     - tt
     - slow_cold
     - fast_hot
   * - VG
     - 0.447 V
     - 0.485 V
     - 0.412 V
   * - Drain-end I_REF/I_Dsat
     - 0.907
     - 0.919
     - 0.888

The drivers' pull-ups run from VG. Each output has an NMOS pass device from
VG, driven from VDD, beside its PMOS, so the rise starts with the same drive
as the fall, and the bit-7 edges of the carry lie within 8.0 to 12.0 ns at
every corner (section 2.2).

7.3 Temperature span and the dump node
--------------------------------------

The ladder drops about five thermal voltages from DUMP to IREF, so a dump
potential set by a diode, which falls with temperature, would leave IREF
under the reference sink's 50 mV when hot. husmo_dumpref sets DUMP from a
diode-connected branch at high current density driving a low-density
follower, so DUMP rises with the thermal voltage. The follower is flipped:
its drain drives a PMOS shunt from VDD into DUMP, which sources the dump
share of the ladder on demand, so DUMP moves by no more than 6.5 mV over a
0 to 25 uA load. IREF then stays near 0.1 V at every corner, as listed
below.

.. list-table::
   :header-rows: 1

   * - Run I
     - tt, 27 C
     - slow_cold, -40 C
     - fast_hot, 125 C
   * - DUMP over a 0 to 25 uA dump load (dumpref bench, schematic)
     - 0.227 to 0.232 V
     - 0.198 to 0.203 V
     - 0.276 to 0.282 V
   * - IREF, DC, every code (linearity bench, extracted core)
     - 97.3 mV
     - 84.4 mV
     - 119.1 mV
   * - IREF during the midscale carry (extracted core)
     - 76.4 mV
     - 64.4 mV
     - 95.2 mV
