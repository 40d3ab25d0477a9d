======================
Husmo design failures
======================

Each entry is a failure met while the design was built, with its cause and
fix. Entries are kept after the fix.

1 Bench and measurement failures
================================

1.1 Reference voltage read as the reference current
---------------------------------------------------
The first linearity run reported the IREF node at 20 uV. The ``.control``
block had made a vector ``iref`` from the ammeter current, and ``v(iref)``
then read that vector instead of the node. The node was renamed ``ref`` and
the ammeter ``vrefm``.

1.2 Parameters inside ``.control``
----------------------------------
The settling and start-up decks first gave ``TSTOP is invalid``, because
``{...}`` parameter expressions are not expanded inside a ``.control`` block.
Fixed times are now written as numbers there, and the start-up run, whose
length follows the swept ramp time, is a ``.tran`` card started with ``run``.

1.3 Ideal reference sink in the start-up bench
----------------------------------------------
With an ideal 20 uA sink, the IREF node is driven hundreds of volts negative
while the supply is still at zero. The first fix, an NMOS mirror of
w=80u l=4u, left saturation at the 96 mV that IREF rests at and ran the DAC
at 18.3 uA (review R17). The start-up bench now gives the same 20 uA with
50 MOhm and 0.5 pF as every other bench, scaled with the supply during the
ramp as a reference on the same supply would be, and falling off as IREF
reaches ground.

1.4 Loop gain read as the OTA's own gain
----------------------------------------
The loop deck combined its voltage and current injections as
(Tv Ti - 1)/(Ti + 1), which is the OTA's gain with its output unloaded. The
gate side of the break is loaded by CFF and MC, so the printed margins (72,
59 and 86 degrees) were 46 to 81 degrees too high (review R13). The deck
now writes both ratios, and ``husmo.measure.double_injection`` combines them
as (Tv Ti - 1)/(Tv + Ti + 2), tested on a loaded break. A code whose loop
gain never crosses 1 now fails the row.

1.5 AC operating point at -40 C from the previous solution
----------------------------------------------------------
At slow_cold an AC run whose operating point started from the previous
code's solution fell back to a transient operating point. The loop deck
resets the circuit before each analysis.

1.6 Supply bench started at code 0
----------------------------------
With the loop open at code 0, the first operating point of the supply bench
needed source stepping and a transient run. The bench now starts at code 255,
then 128 and 0.

1.7 Parameters in measure times
-------------------------------
The drivers bench gave no figures, because ``.param`` values in ``meas ...
at=`` inside ``.control`` are not expanded (as in 1.2). The times are
literal.

1.8 Datasheet plots from a downward sweep
----------------------------------------
The first plot script fed the linearity sweep, which runs from code 255 down,
to the endpoint measurement in file order, so the LSB came out negative and
the measurement stopped. It now keeps whole codes only, puts them in code
order and requires codes 0 to 255 exactly once, as the linearity post step
does.

1.9 Noise analysis after an operating point
-------------------------------------------
The model bench's ``.noise`` run stopped with "Too many iterations without
convergence". It followed an ``op`` in the same control block, and its input
source had no AC value. The reference source now has ``ac 1``, a ``reset``
separates the two analyses, and the run uses the sparse solver, because KLU
breaks ``.noise``.

1.10 Stage benches at fast_hot
------------------------------
With an abstol of 1e-15 A the model's stage benches had used 95 s of CPU at
fast_hot and were stopped. An abstol of 1e-13 A, still five orders under the
smallest leg current, brings them to about 1 s, and the tt and slow_cold
figures did not change.

1.11 Dummy-width fault out of the model's reach
-----------------------------------------------
The first stage-2 bench of the model built the dummy ladder from the quad
and tail subcircuits itself. A unit mistyped inside the ladder's own stage-2
subcircuit would not have reached the model. Stages 1 and 2 now instantiate
the ladder's own subcircuits, so the planted dummy-width fault moves the
stage-2 split by -8704 ppm and the model's DNL to 2.21 LSB.

1.12 Full-scale step read on one side
-------------------------------------
The step post multiplied the down step by -1 and took the largest excess
below its final value, so a down step that first jumped the wrong way, above
its start, read as no overshoot (0.17 % on 255 to 0 at tt, where the output
rose from 19.9 uA to 29.9 uA within 6 ns of the edge). Every transient post
now takes the largest excursion outside the band from the initial to the
final value, on either side (``husmo.measure.excursion``), and a synthetic
falling step that overshoots upwards fails it in the tests. The step bench
now also runs 0 to 255 a second time, 2 us after 255 to 0, so that its last
edge starts from a down-step history.

1.13 Drive edge timed against VG before the edge
------------------------------------------------
The settling bench timed the bit-7 gate edges from 10 to 90 % of VG just
before the edge. VG droops during the edge, so a gate that settles at the
drooped rail never reached the 90 % level of the earlier VG, and the figure
grew with the droop rather than with the gate's own speed. Edges are now
timed against each gate's own settled value after the edge
(``husmo.measure.edge_time``), in the settling and step posts and in the
drivers bench.

2 Circuit failures
==================

2.1 Slow recovery after large code steps
----------------------------------------
The first function run, with a new code every 2 us, failed by 254 LSB at
code 255 after code 0. At code 0 MC carried no current, the loop opened, and
the OTA's first-stage output railed at VDD. On the step to code 255 MC stayed
off for about 3 us, and the output then overshot to 27.7 uA before it
settled near 8 us. A keep-alive sink in the OTA (one 5 um / 160 um copy of
its output-sink diode, 29 to 33 nA, about 0.4 LSB) now holds MC on at code 0,
so VC sits near 0.28 V there and the loop margin at code 0 is 67 to 77 deg.
A series stack of diode copies was tried first and broke the operating point
at -40 C. With 40 nA the 255 to 0 step did not settle at fast_hot. The
function bench loads a code every 2 us and meets its rows.

The full-scale step still misses two project rows (``step.settle_us``
2.42 to 2.52 us against 2 us, ``step.overshoot_pct`` 60 % against 25 %).
On 0 to 255, VC must rise about 0.22 V before MC takes the 20 uA, and the
ladder meanwhile pulls SUM 0.12 to 0.2 V under DUMP. Recharging SUM and the
ladder (about 45 pF) is the overshoot. DUMP also jumps about 60 mV when the
dump follower loses its load and returns in about 3 us. Compensation alone
trades one figure against the other:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Settling
     - Overshoot
   * - Cc 2.05 pF, all corners
     - 2.72 to 2.82 us
     - 47.7 to 48.4 %
   * - Cc 1.44 pF, tt
     - 2.40 us
     - 61.5 % (fast_hot margin 54.7 deg)
   * - Cc 2.9 pF, tt
     - 3.32 us
     - 31.1 %
   * - CFF about 1 pF, tt
     - 2.80 us
     - 42.9 %
   * - Cc 1.6 pF, all corners (kept)
     - 2.42 to 2.52 us
     - 59.6 to 60.5 %
   * - Cc 1.6 pF and a dump sink steered by the follower current (off above
       about 6.5 uA of follower current, up to 3.3 uA once the follower is
       cut off)
     - 2.20 to 2.28 us
     - 56.9 to 64.3 %
   * - the same sink at twice the strength
     - 2.16 to 2.25 us
     - 55.2 to 64.9 % (function row missed at slow_cold, 7.12 LSB)
   * - steered sink and a slew boost on the OTA's fold nodes
     - 1.4 to 2.14 us
     - 75 to 140 %, ringing
   * - steered sink and the follower's gate capacitor halved
     - 2.03 to 2.34 us
     - 53 to 61 % (function row missed, 9.4 LSB at tt)

The steered sink also met the dump reference's 24 uA budget (23.51 uA at
fast_hot), but it was not kept. With it, IREF after the start-up ramp fell
to 4.8 to 6.2 mV at every corner, and at slow_cold the step bench's DC run
found a second operating point at code 0 with MC off. The overshoot is set
by DUMP, which jumps about 80 mV within 50 ns when the follower loses its
20 uA load. Only a sink of about 20 uA acting at once could hold it, which
the dump reference's budget does not allow. The remaining tail is VG, which
jumps about 70 mV at the edge and returns over about 1.5 us.

2.2 Midscale carry over 1 us
----------------------------
The first circuit's carry settled in 1.41 to 1.90 us. It was first put down
to the slew current at the OTA's first-stage output, which was wrong. The
true loop margin was 5 to 26 degrees (1.4), with the OTA's output-stage pole
at the crossover and CFF sized for 3.5 pF on SUM where SUM carries about
6.3 pF, so the carry rang at 2.4 to 3 MHz. The output stage now runs at about
4.4 uA, Cc is about 1.6 pF with 94 kOhm in series, and CFF is 1.5 pF. The
worst margin is 58.3 deg (fast_hot, code 128), and the carry settles in 0.48
to 0.68 us.

2.3 Systematic offset from the output fingers
---------------------------------------------
Wider output-stage fingers moved out1 away from the mirror node and gave
SUM - DUMP of 95 uV at slow_cold. Fingers of 3 um keep it within 50 uV.

2.4 Function at 2 us per code
-----------------------------
With Cc at 2.05 pF, VC slewed too slowly and the function bench failed at
fast_hot by 7.83 LSB. Cc of 1.6 pF gives 4.65 LSB.

2.5 Whole-circuit DC sweep at -40 C
-----------------------------------
At slow_cold nearly every code step of the linearity sweep needs ngspice's
dynamic gmin stepping (4 to 9 s a code), and some need source stepping or the
transient fallback, so the sweep and the slow_cold mismatch samples do not
finish within their 6-minute limit. At tt 13 to 18 steps need it, and tt
mismatch sample 1 also runs past the limit. The kit's PSP103 model has no
voltage limiting, so the first operating point of every analysis needs one
gmin stepping at every corner, even for one PMOS diode, and ngspice's first
fallback (plain Newton from a fresh junction start) goes to NaN on its first
iteration.

Only a step in which a driver's inverter chain flips fails. Ramping the bits
in sub-steps of 1/4 to 1/16 code moves the failure to the sub-step where a
bit input crosses mid-supply, since the chain's gain turns any crossing into
a full GS or GD swing. Diagnostic copies of the deck, with ideal stand-ins
for VG, SUM and DUMP, separate three mechanisms, each of which fails Newton
on its own:

1. A step that turns a higher bit on while lower bits turn off fails in the
   drivers and ladder alone. Turn-offs first and turn-ons half a code later
   cure it there.
2. A 0 to 1 flip fails with the real dump reference. Current leaves DUMP,
   and the follower's load feedback (xmpf and xmpc return 1/25 of the
   follower current into its gate) is positive feedback, which Newton does
   not cross in one step.
3. A 1 to 0 flip fails with the real VG rail, because the drivers' pull-ups
   draw current from the regulated rail in Newton's trial solutions.

The OTA is not the cause, since an ideal stand-in fails the same way.
Attempts, none of which closed it: a sweep from code 255 down (no transient
fallback at nominal, gmin stepping remains), bits ramped in sub-steps,
turn-offs first on the real circuit (worse, transient fallbacks), itl2 of
400 and 1000, reltol, vntol and abstol changes, a shunt resistance, a larger
gmin, nodesets, gminfactor of 100, plain resistors in place of the rppd
resistors, VG or DUMP held through 10 kOhm (DUMP made it worse), and the
KLU solver with noopiter (about 2.3 s a code, within 0.0001 LSB of the
default at tt, still about 10 minutes for a slow_cold sweep).

A second round ran codes 255 to 224 of the schematic circuit at slow_cold
(ngspice with its default two threads, so the times are only relative) and
tested the two circuit fixes that the first round proposed. Neither holds:

.. list-table::
   :header-rows: 1

   * - Case
     - Steps needing gmin stepping
     - Transient fallbacks
   * - circuit as drawn
     - all 31
     - 1 fallback
   * - dump reference without its load feedback (xmpc removed)
     - all of the first 14, stopped there
     - 11 fallbacks
   * - drivers' pull-ups on a rail of their own, tied to VG through 1 kOhm
       with 8.4 pF
     - all 31
     - 3 fallbacks
   * - the same rail tied through 1 MOhm
     - all 31
     - 4 fallbacks
   * - pull-up n-wells on VDD
     - all 31
     - 17 fallbacks
   * - GS leg driven two stages earlier in the chain
     - all 31
     - none
   * - KLU and gminfactor 100
     - all 31, 2.3 s a code
     - none in these steps, but 15 in the first 182 codes of a whole sweep

A sweep over codes that flips no bit converges at once, and the drivers
alone on an ideal rail converge with no gmin stepping at all. With ideal
stand-ins for SUM, DUMP and the drivers' rail, 4 of 31 steps need gmin
stepping. The real OTA and MC loop in place of the SUM stand-in, or the
drivers on a rail node of their own (even one tied to VG through 1 MOhm),
brings back every step. The real dump reference was not tried alone.

A likely cause, not confirmed, is the leg node between a switch pair and
its fixed unit. Newton's trial solutions need not turn the two switches over
in the same iteration, and while both are off, the fixed unit, close to a current
source in saturation, asks for a step of tens of volts at that node, which
forward-biases its junctions. The kit's psp103.va has no $limit, so nothing
holds the step. Moving the GS leg two stages earlier in the driver chain cut
the steps that fail with ideal stand-ins from 4 of 31 to 1, but the whole
circuit still needs gmin stepping at every step. pivtol of 1e-30, rshunt of
1 GOhm and 10 MOhm and gmin of 1e-10 left every step needing it too. A clamp
device on each leg node would hold the step, but by estimate (not
simulated) it would leak up to 10 nA at fast_hot, over 0.1 LSB. No change
found so far removes the failure without costing accuracy, so the rows
measured by this sweep at slow_cold and the mismatch row stay in
``signoff/pending``.

A third round looked at the drivers and the two soft nodes, with one
ngspice thread. With the drivers replaced by ideal sources at VG level that
follow the bits, the whole circuit at slow_cold converges at every step of
codes 255 to 224 without gmin stepping (3.2 s for the 32 codes), so the
dump reference, the VG rail and the OTA loop are well posed once the switch
gates move cleanly. The real drivers are what Newton cannot cross:

.. list-table::
   :header-rows: 1

   * - Drivers and circuit, codes 255 to 224 unless stated
     - Steps needing gmin stepping
     - Transient fallbacks
   * - ideal output stages fed by the real inverter chain
     - 3 of 31
     - none
   * - real output stages fed by ideal inputs
     - 6 of 31
     - none
   * - make-before-break logic (each leg on from the first chain edge, off
       after the last)
     - all 31
     - none
   * - GD output stage on B itself, GS through one inverter
     - 12 of 31, every pure bit-0 turn-off among them
     - none
   * - the same drivers with DUMP held by an ideal source
     - 3 of 31
     - 1
   * - the same drivers with three times the keep-alive sink (5.4 uA)
     - 3 of 31
     - none
   * - the same drivers over codes 255 to 0 (stopped after 8 minutes)
     - 64 of the first 252
     - 10
   * - the same with a 3.6 uA dump sink switched on by B7 (stopped after 8
       minutes)
     - 45 of the first 235
     - 7

At the top codes the dump follower runs at about 0.7 uA, and by estimate
its load feedback there has a gain near 1, so DUMP is a soft node. A stiffer DUMP
(the ideal source, or a larger keep-alive sink) removes most failures
there, but a larger permanent sink breaks the 24 uA budget, and the
B7-switched sink, which costs nothing at code 0, only moves the failures.
Below code 128 they gather at the low codes, where MC carries from about
30 nA to a few microamperes and SUM is as soft. A stiffer SUM there costs offset at code 0
(section 2.1). The slow_cold sweep therefore needs both ends of the ladder
held at low impedance at every code without their supply or offset cost,
which none of these attempts achieved. The rows that the sweep measures at
slow_cold and the mismatch row stay in ``signoff/pending`` with this as
their reason.

The transient fallback also gives wrong operating points. At code 128 and
slow_cold it stopped the rail bench at SUM 1.54 mV under DUMP and 10.018 uA,
while gmin stepping gives SUM 9 uV under DUMP and 10.037 uA. The rail bench
with KLU or with gminfactor 100 and the whole circuit with default options
all reach that point, the same to seven digits. The
earlier reading that the fallback points were real, because their output
currents lay near code/256 of the reference, was wrong, and the loop
margin at code 32 was 88.5 deg at the false point against 92.9 deg at the
true one. The loop and rail benches now set gminfactor to 100, which finds
every operating point of both at every corner by gmin stepping alone, and
the startup and function benches do the same since the charger of 2.7 (see
2.8). The
option changes only the path to the operating point: linearity at tt with
and without it agrees within 0.000002 LSB (DNL 0.0039968 and 0.0039961, INL
0.0096928 and 0.0096912 LSB, ``signoff sim`` of both decks on commit 1405b7d).
The option was not given to the linearity deck. Tried on tt mismatch
samples 1 to 9, it let sample 7 finish but sent sample 2 through the
transient fallback to a false 3.95 LSB. Without it, the clean-clone CI runs
on commits 5eddd82 and a3c7802 found the same kind of false point in tt
sample 11 (3.68 LSB), and samples 1 and 7 did not finish. The charger of 2.7
added devices, which most likely changed every sample's draw.

2.6 Dump reference current at fast_hot
--------------------------------------
The dumpref bench first gave 24.68 uA at code 0 and fast_hot against the
24 uA budget. Its load was the whole 20 uA with nothing else on DUMP, but in
the DAC the gate-bias replica's source sits on DUMP, and its 1.1 to 1.4 uA
returns there and is taken off the follower's load. The bench now carries
the real husmo_gatebias on the same bias core, so its DUMP load is that of
the DAC at code 0 to 255. The supply current at code 0 is 22.03 uA at
slow_cold, 22.38 uA at tt and 23.04 uA at fast_hot, and the follower's least
current, now at code 255 with the replica current in, is 0.59 uA at
slow_cold (``signoff sim`` of the dumpref bench at each corner on commit d66955e). Cutting
the keep-alive sink to 5 I_DR was considered first and not made, because it
would leave the follower only 0.26 uA above the replica current at
slow_cold (review R2).

2.7 IREF under 50 mV during start-up
------------------------------------
After a 1 us ramp the output reached its code current while VG and DUMP were
still rising, and IREF stayed under 50 mV for several microseconds (20.0 mV
at slow_cold, 7.1 mV at fast_hot). DUMP and VG follow the follower gate G,
which the dump reference feeds with one I_DR (0.21 to 0.33 uA) into the
8.4 pF of xcg, so G took about 10 us to come up. The dump reference now
carries a start-up charger. A 54 fF capacitor from VDD charges node ARM
during the ramp, and while ARM is high an NMOS switch passes 8 I_DR into G.
A copy of the gate reference stack, with its gates on G, empties ARM as G
nears its final value. Nothing holds ARM up, so the branch draws no current
after start-up, and at the DC point the switch gate sits 0.33 to 0.49 V
under its source (5 pA of leakage into G at fast_hot).

The attempts are listed below. Each gives IREF after the 1 us ramp from
``signoff sim`` of the startup bench at the three corners. Attempts 1 to 3
were simulated in a copy of commit 2c8f557 with the cell changed, and the
kept design is run E (README).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - slow_cold
     - fast_hot
     - Outcome
   * - 1, xcg halved to 53 um x 53 um (4.2 pF)
     - 84.0 mV
     - 84.0 mV
     - 16.3 mV
     - not kept, rail margin 55.8 deg at fast_hot
   * - 2, xcg cut to 1 um x 1 um
     - 85.9 mV
     - 85.9 mV
     - 39.4 mV
     - not kept, rail margin 3.4 deg at fast_hot (code 0)
   * - 3, charger released by one 1 um / 1 um sense device, 150 fF on ARM
     - 84.6 mV
     - 86.8 mV
     - 28.1 mV
     - not kept, the sense released near G = 0.16 V at fast_hot (about half
       its final value)
   * - 4, charger released by a copy of the gate stack, 54 fF on ARM
     - 84.5 mV
     - 86.7 mV
     - 30.0 mV
     - kept

With the kept charger, G reaches about 60 % (fast_hot) to 90 % (tt,
slow_cold) of its final value before the switch opens. Design reruns of the
same deck with a 0.5 um switch and 16 I_DR, or with 150 fF on ARM, gave the
same fast_hot figure within 0.2 mV. The rail, loop, settling, function, step
and supply figures and the dump reference's current are unchanged (run E).

The row is still missed at fast_hot, where the minimum now falls inside a
stall of the OTA. Its sink-bias kick turns off between 6 and 8 us with
bias_sink at 0.22 V (0.30 V at the DC point, still rising at 60 us), the sinks cannot
carry the pair current, and the fold nodes rise to the tail. VC falls to 0
by 10 us and stays there until about 32 us, the output drops to 0.26 uA, SUM
sits near 65 mV, and the DUMP branches of the ladder alone feed the
reference sink. IREF is 30 mV at 10 us and 51 mV at 30 us. A diagnostic run
without xcg, with the bias core's VR forced to follow the ramp, shortened
the stall to 8 to 20 us and still gave 49.7 mV, so the dump reference and
the bias core cannot close the row alone. A fix needs the OTA's kick to hold
until the sinks carry the pair current. A real reference sink also drops out
in the stall, so the fast_hot start-up time is optimistic. The project row
``iref_startup`` stays listed as missed.

A kick that holds until the sinks carry the pair current was tried next. Its
sense is a 4u x 124u copy of the sink diode against a 1.6u x 16u pull-up from
IBIAS, so kick_en falls at about 75 % of the diode's final current at every
corner (the sense outruns the pull-up by 1.32 to 1.41 at the DC point). The
present sense (1u x 25u against 0.5u x 8u) trips 70 mV under the final
bias_sink at fast_hot. At slow_cold it outruns its pull-up by only 8 %, so
the kick there stays partly on at the DC point and feeds 16 nA into
bias_sink.

The attempts are listed below. Attempts 5 to 10 were simulated by ngspice
from the fast_hot startup deck of ``signoff sim`` on commit d9367f2, with
the OTA changed and the 1 us ramp only. Attempt 10 is also run F, which is
``signoff sim`` of the startup, ota, supply, step, function, settling and
loop benches at the three corners on commit 6fca16b.

.. list-table::
   :header-rows: 1

   * - Attempt
     - IREF at fast_hot
     - Outcome
   * - 5, present sense lengthened to 1u x 60u
     - 27.0 mV
     - not kept, the sense never outruns its pull-up at fast_hot, so 91 nA
       of kick stays on and bias_sink rests at 0.32 V instead of 0.30 V
   * - 6, sense 4u x 124u, pull-up 0.5u x 4u
     - 28.2 mV
     - not kept, a margin of 1.04 at fast_hot, and bias_sink oscillates
       between 0.31 and 0.34 V
   * - 7, sense 4u x 124u, pull-up 1.6u x 16u, kick 2 uA
     - 29.1 mV
     - not kept, bias_sink reaches 0.26 V only at 8 us and VC still falls
       to 0.06 V
   * - 8, as 7 with a 6 uA kick (6u x 4u devices)
     - 45.4 mV
     - not kept, no stall but a lower minimum than 10
   * - 9, as 7 with a 6 uA kick (2u x 1u devices)
     - 45.8 mV
     - not kept, bias_sink overshoots to 0.36 V and VC rings for 4 us
   * - 10, as 7 with a 4 uA kick (4u x 4u devices)
     - 46.6 mV
     - not kept, the settling bench's slow_cold DC point at code 127 fails
       gmin and source stepping, and the transient fallback gives a carry
       step of 1.77 LSB (run F)

With attempt 10 the stall is gone. After 6 us IREF stays above 71 mV at
fast_hot, and the start-up time there falls from 37.7 us to 12.3 us. At tt
the minimum falls from 84.5 mV to 77.4 mV and the start-up takes 11.5 us
instead of 8.1 us, and at slow_cold the figures are 85.6 mV and 7.1 us (run
F). The output current at code 128 moves by at most 0.3 nA (slow_cold, where
the 16 nA of kick is gone). The loop margins, the OTA, supply and step figures
and the other settling figures are those of the present design, and the
function bench's worst error moves from 1.49 to 1.72 LSB at slow_cold and
from 4.65 to 4.70 LSB at fast_hot.

Even without the stall the row stays missed at fast_hot. IREF dips to 46.6
mV at 4 us, while VG passes its minimum of 0.32 V (0.40 V final) and DUMP
sits near 0.20 V. The same dip was 47.6 mV with the present OTA, hidden
under the stall, so no change inside the OTA can close the row. The dip
belongs to the dump reference's charger, which leaves G at about 60 % of its
final value at fast_hot. The kick is left as it was.

2.8 Bias core without its start-up branch
----------------------------------------
The planted fault that removes the bias core's start-up branch is caught at
tt and slow_cold, where the output never starts within the record. At
fast_hot the core starts through leakage (37.3 us after the 1 us ramp, with
the charger of 2.7).

With the charger first merged, node ARM had no DC path while G was dead, so
the faulted circuit's DC run at slow_cold gave no value. The startup row
then read as an error and not as a failure, and the clean-clone CI run
failed because the fault was not caught. An off device (xlk) from ARM to
VSS now gives that point a DC path. In the design it moved the slow_cold
DC runs of the startup and function benches onto ngspice's transient
fallback, which stopped on false points (16.0 LSB in the function bench at
code 255). Both benches now step gmin by a factor of 100, as the loop and
rail benches do (2.5), and find the true points. The step bench's DC run at
code 0 fell back in the same way at slow_cold (a code-0 offset of 0.00004
LSB against 0.47 LSB at the true point), and it steps gmin by 100 too. With the fault in place
the startup row reads 999 us at tt and slow_cold and 37.3 us at fast_hot
(``signoff sim`` of the startup bench on a patched copy of commit
d9367f2 with xlk added).

2.9 Rail output resistance at ss, 1.08 V, 125 C
-----------------------------------------------
At this crossing the VG rail's output resistance is 1520 Ohm and its
recovery 0.104 us, against 1300 Ohm and 0.1 us. More bleed current gave
1372 Ohm, a longer resistor at node P 1340 Ohm and 0.076 us, and both
together 1190 Ohm and 0.074 us but a rail margin of 54.2 deg at ff, 1.32 V,
-40 C. None is kept. A real fix needs more rail capacitance or a faster
second pole.

2.10 OTA start-up kick at slow_cold
-----------------------------------
The sink-bias kick of the OTA was meant to switch itself off with a current
margin of 2.5 to 3.6. Transient runs of the startup deck at the three
corners, made while the kick of 2.7 was tried, show the sense only 1.08
times stronger than its pull-up at slow_cold (about 67 nA against 62 nA), 1.6
times at tt and 2.1 times at fast_hot. At the slow_cold DC point kick_en
sits at 0.60 V and about 16 nA of kick current flows into bias_sink, so the
kick draws static current and takes part in setting that node. No row
misses because of it. The stronger sense of attempt 10 in 2.7 removed the
leak but moved a slow_cold operating point of the settling bench onto the
transient fallback, so the kick is unchanged and the finding is listed in
``signoff/pending``.

2.11 Dump reference with positive feedback
-------------------------------------------
The follower of the dump reference returned 1/25 of its current into its own
gate reference through xmpf and xmpc. That loop's gain passed 1 near 5 uA of
load, so DUMP's output resistance was negative over most codes, and DUMP
took about 3 us to return through G and its 8.4 pF after a full-scale step.
The stage is now a flipped-voltage follower: xmf runs at a fixed 5 I_DR, and
its drain drives a PMOS shunt that sources the dump share. The feedback pair,
the gate capacitor's 8.4 pF and the start-up charger of 2.7 are gone. The
attempts on the way, each with ``signoff sim`` of the dumpref bench:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Outcome
   * - follower 40u x 2u
     - DUMP at 0.22 V at fast_hot, under the 0.25 V window, with 43 mV of
       temperature slope; 1 um fingers at low density give 82 mV
   * - Miller capacitor alone, 1 to 4 pF
     - 30 to 53 deg at zero load; a series-resistor lead branch beside a
       0.75 pF Miller capacitor gives 57 to 59 deg
   * - lead branch without the direct capacitor
     - 32 to 48 deg at high load
   * - rppd lead resistor with its body on VSS
     - the slow_cold operating point fell back to a transient one and
       stopped on a false point; the body is on VDD
   * - plain 2 um keep-alive mirror
     - 18 % high at fast_hot, 23.76 uA at code 0; the self-cascoded mirror
       gives 23.37 uA
   * - 1 pF Miller capacitor and a 50 kOhm, 2 pF lead
     - rail margin 49.4 deg at fast_hot; 0.75 pF, 75 kOhm and a short shunt
       give 60.1 deg
   * - 2 pF lead capacitor
     - the carry loop at fast_hot, code 255, at 53.5 deg; 4 pF gives 56.2 deg
   * - shunt with no bias of its own
     - with the bias core's start-up removed the shunt pulled DUMP to about
       1 V, and the planted fault was no longer caught at tt; a weak chain of
       long PMOS now holds X up while the core is dead

On a load release the shunt can only turn off as fast as the 1.3 uA feed
charges its gate, so on a 0 to 255 step DUMP jumps to about 330 mV at tt and
takes about 2.6 us to come back within 5 mV, and VG follows it through the
gate-bias replica. A second round tried to speed that return, each with
``signoff sim`` of a dumpref transient that releases 20 uA in 1 ns and of
the step bench:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Outcome
   * - a sense follower and a switched pull-up of the shunt gate
     - DUMP peaked at 426 mV, because the pushed charge reached DUMP
       through the compensation capacitors
   * - a switched DUMP sink through a gate node
     - oscillated at about 1.3 MHz through the hold
   * - the same sink driven by a difference current
     - 1.49 us, and DUMP undershot to 217 mV on the sink's slow tail
   * - boosts of the shunt gate driven by the keep-alive gate, both ways
     - 0.61 us, but the step overshoot at tt rose to 40.5 % and IREF fell
       to 49.98 mV, because the fast fall of DUMP drags SUM under it
   * - the apply boost alone
     - its pull-down leaked at fast_hot and pinned DUMP at 1.31 V
   * - 8 pF from DUMP to the keep-alive gate
     - 1.65 to 1.99 us; step overshoot 25.7, 20.3 and 52.0 % against
       37.8, 28.7 and 61.2 %, but VC fell to 94 mV at tt and IREF to
       47.4 mV at slow_cold, and it takes 5,300 um2, so it was not kept

The rest of the slow return is VG, which can fall only through its 5.2 uA
bleed into about 67 pF (about 78 mV/us) and which meanwhile pushes extra
replica current into DUMP. That belongs to the gate-bias generator and is
left with the rail's sizing (review R26).

2.12 OTA sink bias slow and with several states
-----------------------------------------------
The OTA's folded sinks, eight 10u x 124u columns, put about 140 pF on
bias_sink, fed by a sub-microampere diode, a time constant of about 12 us,
and the kick and mirror pull-down that sped up its start added DC states of
their own. On 16-code slow_cold sweeps the transient fallback stopped with
bias_sink at 0.3725 V against 0.3246 V. The sinks are now 40u x 8u in weak
inversion over 135 kOhm of rppd, on a 1u x 5u diode at 1 uA, which takes the
gate area on bias_sink from about 11,200 um2 to 645 um2. The bias nodes
settle in 0.55 to 0.96 us after an IBIAS step (``ota.bias_settle_us``), and
the kick and the pull-down are gone.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Outcome
   * - input pair doubled in width, smaller mirror
     - loop margin 21 deg at fast_hot, the mirror pole near the crossover
   * - input pair at L = 6 um
     - offset sigma 123 uV, but the extra 1.9 pF on SUM cost about 10 deg
       at fast_hot (45 deg)
   * - output sink at L = 8 or 16 um on a 0.3 uA diode
     - bias_out took 3.4 to 6 us to settle; L = 4 um settles
   * - 1.76 uA in the sinks
     - 97 mV across the sinks at fast_hot and 41 deg of margin
   * - cascodes 8 um wide
     - the fold nodes rose and squeezed the cascodes at slow_cold
   * - Rz 125 kOhm
     - 64 deg at fast_hot, but the startup bench's first operating point at
       slow_cold failed every homotopy; 109 kOhm converges

The mirror node keeps its 14 pF, which holds its pole-zero doublet under the
loop crossover, and it settles in 1.4 to 2.5 us. A seeded run of the OTA
bench's input offset at tt gives 145 uV over seeds 1 to 100 against the
0.13 mV budget, and the earlier OTA 139 uV on the same seeds. The hand table
in the cell gives 129 uV. The miss is listed in ``signoff/pending``.

2.13 DC sweep at -40 C after the stiff ends
--------------------------------------------
With the dump reference of 2.11, the OTA of 2.12 and the matched drivers of
2.14 in place, every step of a DC sweep of codes 255 to 224 at slow_cold
still needed gmin stepping. The counts below are steps with dynamic gmin
stepping out of 32 (the first operating point always needs one, because the
kit's PSP103 model has no voltage limiting), with ``signoff sim`` of scratch
copies of the linearity deck and the drivers as schematics.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - slow_cold
   * - drivers with pass devices and a three-stage chain
     - 12 to 14, about 60 s
     - 32, no fallback
   * - the same without the pass devices
     - 3, 16 s
     - 13, 1 transient fallback
   * - drivers of the earlier design
     - 13 to 14
     - 32, with fallbacks
   * - two-stage chains with pass devices (kept)
     - 3, 14 s
     - 16, no fallback, 40 s
   * - the same, codes 143 to 112
     - 2, 12 s
     - 16, no fallback, 70 s
   * - the same, each leg switched on early and off late by the chain
     - 32
     - 32
   * - gminfactor 100, itl2 of 20, both, or KLU with noopiter
     -
     - 32 every time, with 0 to 12 fallbacks
   * - codes in Gray order, one bit flip a step
     -
     - 16 to 26

The third inverter of the old chains was the cause at tt. With two-stage
chains the whole sweep at tt takes 78 s with 14 gmin steps and the one at
fast_hot about as long, and neither falls back. At slow_cold every step that
turns a bit on still needs gmin stepping, whatever the output stages' sizes,
so the 256-code sweep would take tens of minutes.

The slow_cold transfer is therefore taken as a transient staircase
(``benches/staircase.sp``, written by ``scripts/staircase_deck.py``): every
code from 255 down is held for 2 us, codes under 16 for 6 us, and the values
at the end of each hold are written as a DC sweep would write them.
``husmo.sweep`` runs the DC sweep above 0 C and the staircase below it, for
the linearity bench and for every mismatch sample. On 32 codes at tt the
staircase agreed with the DC sweep within 0.0025 to 0.006 LSB with 2 us
holds, 0.026 LSB with 1.5 us and 0.11 LSB with 1 us. At slow_cold, codes
under 16 settle slowly, because MC carries so little current there: with
2 us code 0 was still 0.055 LSB short and the sweep read SUM - DUMP of
185 uV at code 0, with 6 us the codes lie within 0.003 LSB of their value
after 10 us. The whole staircase took 4 to 5 minutes at slow_cold.

With the two-stage drivers of 2.14 the same staircase ran for 8 minutes at
tt and did not finish within the linearity bench's 8 minutes at slow_cold.
Most of its 41,854 time points were set by the 20 ns step limit inside the
holds. On the first 24 codes at slow_cold, limits of 40, 100, 200 and 500 ns
read within 0.0001, 0.0004, 0.0019 and 0.013 LSB of the 20 ns run, and a run
with no limit or with trtol 20 was 0.013 and 0.066 LSB off, so the limit is
now 100 ns. The whole 256-code staircase at tt then agreed with the DC sweep
within 0.021 LSB, worst at codes 127, 63 and 191, which follow steps that
flip seven or eight bits and move DUMP and VG for some microseconds (2.16).
Those codes and the others after a step of six bits or more are now held
for 6 us like the codes under 16. Against the DC sweep at tt the staircase
then gives INL within 0.0063 LSB and DNL within 0.0060 LSB at every code
(staircase 322 s, direct ngspice runs of both decks on commit e491c2f), and the
slow_cold linearity bench finishes in 5 min 15 s. The 20 slow_cold mismatch
samples still took 380 to 430 s each, four at a time, so the staircase runs
with a relative tolerance of 1e-3. On the first 24 codes at slow_cold that
read within 0.0005 LSB of the 20 ns run in 38 s against 59 s. Over all 256
codes at tt it moved no code by more than 0.0006 LSB and agreed with the DC
sweep within 0.0062 LSB (INL) and 0.0060 LSB (DNL), in 285 s.

Two of the 20 slow_cold mismatch samples (11 and 18) then failed at the
staircase's first operating point. Dynamic gmin, true gmin and source
stepping all failed, 100 gmin and source steps failed as well, and ngspice
finished on its transient operating point, which the project does not
accept (sample 11 read IREF at 43 mV there). The staircase now starts from
a supply ramp out of a zero state, as the start-up bench does, with the
reference sink, the bit levels and the output bias scaled with the supply,
and holds code 255 for 50 us before its first reading. Both samples then ran
without any gmin stepping (INL 0.436 and 0.533 LSB, 225 s and 236 s), and at
tt the transfer moved by no more than 0.0005 LSB against the start from an
operating point and agreed with the DC sweep within 0.0060 LSB (INL and DNL),
in 202 s (direct ngspice runs of the deck on the sign-off netlists).

In the clean-clone CI run of commit 5fc06de (run I), which took the
ramp-start staircase for all 40 samples, three slow_cold samples (2, 5 and
19) stopped 1.1 us after the ramp with "timestep too small", and the run took
31 minutes. From the operating point the same three samples ran without any
fallback in about 180 s. Neither start serves every sample, so the staircase
now starts from the operating point and husmo.sweep moves on to a copy that
starts from the ramp (benches/staircase_ramp.sp) only where the first
attempt fails. Each attempt keeps its own folder and log. Mismatch samples
at tt first took the DC sweep, about 150 s against 220 s for the staircase,
and moved on to the staircase where it failed. In the next clean-clone run
(commit 0775c5b, stopped once the fault was seen) the DC sweep of tt sample
15 failed only after 7 minutes, and its staircase was cut off by the
bench's 10-minute limit, so the mismatch samples take the staircase at both
corners.

2.14 Bit drivers with unmatched edges
-------------------------------------
The drivers pulled the switch gates down in 0.5 ns through NMOS devices with
VDD on their gates, and up in 7 to 47 ns through PMOS devices that saw only
VG, so every code change left legs with both switches off and the output
jumped the wrong way (review R20). A first redesign put an NMOS pass device
from VG beside each PMOS pull-up and weakened the pull-downs, which matched
the edges (5 to 9 ns, rise over fall within 1.32) and cut the carry glitch
at tt from 34 and 37 LSB to 15 and 19 LSB. With ideal ramps at the gates the
255 to 0 step still rose 35 to 124 LSB above its start, from the channel
charge of the 40 sum-side switches that turn off, and an ideal VG cut the
carry glitch to 6.6 LSB, so the rest of the glitch belongs to the VG rail's
droop (22 to 28 mV) and not to the drivers' timing. Faster drivers (2.9 to
6.1 ns) gave the same 13.8 LSB, a crossing moved to mid-swing gave 13.6 LSB,
and slower drivers (8.6 to 15.4 ns) kept the glitch and missed the edge row.

2.15 VC floor
-------------
After a 255 to 0 step MC carries its current into SUM while VC slews down,
SUM ends above DUMP, and the OTA holds VC near ground until the keep-alive
sink drains SUM. At fast_hot VC fell to 3.5 mV, IREF to 37.7 mV, and the
next 0 to 255 step overshot 61 % (review R21). A floor was built into the
OTA: a half-width replica of MC at DUMP, set by a follower, gives a trip
level, and a comparator with a 0.25 uA tail and a 7:1 pair turns on a 1 to
3 uA SUM sink and a 3 uA clamp that holds VC up while SUM is above DUMP. The
trip sits 25 to 29 mV under VC at code 0 at every corner. With the floor the
step bench gave VC at least 211.8, 292.9 and 106.7 mV and IREF at least 68.5,
61.6 and 84.4 mV (tt, slow_cold, fast_hot), and the second up step
overshot 29.0, 21.4 and 41.1 % against 37.9, 29.0 and 61.4 %. Linearity,
loop margin, start-up and carry settling moved by no more than 3.4 mV of VC
margin and 0.5 degrees. Every version failed a slow_cold operating point,
each from ``signoff sim`` of the benches named:

.. list-table::
   :header-rows: 1

   * - Version
     - Outcome
   * - SUM sink gated by the comparator and by a SUM sense
     - loop bench at slow_cold: gmin and source stepping failed at codes 2
       and 16 and the transient fallback stopped with SUM 47 to 63 mV under
       DUMP and VC at 0.22 V, so the margin read 0 degrees
   * - SUM sink on the comparator alone
     - loop bench met (78.2 degrees), but the OTA bench at slow_cold settled
       on OUT at 0 V with out1 at VDD, a false point, and read 0 dB of gain
   * - replica as a diode, follower removed
     - at fast_hot the replica has about 0.1 V across it and is not
       saturated, the trip rose above VC at code 0, the floor stayed on, the
       code-0 offset rose from 0.77 to 1.60 LSB and VC fell to 90 mV
   * - SUM sense on the short top switch, enable on the long device
     - OTA bench met at every corner, but the slow_cold loop bench lost its
       operating point from code 1 ("timestep too small"), and the narrow
       off device leaked 7.3 nA at fast_hot

The floor also chattered (the enable switched 2 to 8 times while VC was
held), left a 0.7 to 1.0 uA bump at code 0 between 4.2 and 5 us after the
step, and took the OTA to 13.96 uA at fast_hot against its 14 uA budget. It
is not kept, and step_vc and step_iref stay listed at fast_hot. A
comparator of lower gain without the string of minimum-length switches is
the next candidate.

2.16 VG rail on a full-scale step
---------------------------------
On a 0 to 255 step at fast_hot the bit-7 gates rose within a few
nanoseconds, then followed VG up by about 100 mV over 140 ns and back over
more than 1 us, so the edge read against the gate's value 100 ns after the
edge was 71 ns. Copies of the step and settling decks that also saved VG,
DUMP and the rail's control node P showed the cause. VG did not overshoot its
own target. The replica's source sits on DUMP, DUMP rose about 110 mV within
40 ns of the edge and took about 1 us to return (2.11), and VG - DUMP stayed
at 0.135 V. After the peak the pass device was fully off and only the 5.2 uA
bleed pulled VG down, so VG lagged DUMP by about 30 mV at 400 ns. In the
midscale carry DUMP hardly moved, and the 29 mV droop was the drivers'
charge shared onto the 67 pF rail, recovered in about 150 ns. The table
gives the fast_hot figures of each case, from ``signoff sim`` of the step and
settling benches for the cell and from direct ngspice runs of the deck
copies for the ideal rails.

.. list-table::
   :header-rows: 1

   * - Rail
     - step edge
     - edge ratio
     - step overshoot
     - step IREF
     - carry glitch
   * - class-A rail, kept
     - 71.2 ns
     - 5.78
     - 61.4 %
     - 37.7 mV
     - 24.1 LSB
   * - ideal fixed VG
     - 12.1 ns
     - 2.27
     - 71.1 %
     - 46.7 mV
     - 9.7 LSB
   * - ideal VG at DUMP + 0.136 V
     - 20.3 ns
     - 1.53
     - 67.6 %
     - 37.8 mV
     - 13.8 LSB
   * - NMOS sink on VG driven by the replica current above an NB copy
     - 72.3 ns
     - 5.91
     - 58.4 %
     - 36.3 mV
     - 23.8 LSB
   * - replica source on DUMP through 50 kOhm and 16.8 pF
     - 13.1 ns
     - 1.69
     - 41.8 %
     - 51.5 mV
     - 26.0 LSB

The sink (4.0 uA quiescent at fast_hot, bleed halved to hold the current)
kept every gate-bias row but could not act, because VG is never above its
target after the step and the carry's droop is the other way. The filtered
replica source freed VG from DUMP and met the edge rows, but its 50 kOhm
degenerated the replica, so the rail resistance rose to 2330 Ohm against
1300 Ohm at every corner, the slower rail raised the carry glitch to 26 LSB,
and VG moved 5 to 17 mV because the source sink did not match the replica
current. Both were reverted. Even an ideal VG leaves the step overshoot,
the step settling and part of the carry glitch, which belong to the output
loop, the dump reference and the channel charge of the switches. A buffered
low-pass copy of DUMP for the replica's source is the next candidate, and
the step and carry rows stay listed in signoff/pending.

2.17 Loop margin at ff, 1.08 V, 125 C
------------------------------------
The regulated-cascode loop read 54.93 deg at code 255 with OUT at
VDD - 0.1 V at ff, 1.08 V, 125 C with bcs passives, and 55.10 deg with OUT
at 0.5 V (loop bench of ``crossings/husmo_crossings.toml`` on commit
eb138b7, run N). The input pair's n-well sits on VDD, so at 1.08 V its
weaker body effect leaves the tail at 0.516 V against 0.556 V at 1.32 V. The
fold nodes, referred to the tail, fall to 0.373 V, and the degenerated
folded sinks, whose resistor drop was 0.245 V there, kept only 0.128 V
across them. Neither end of the fold window is free: the pair keeps 0.143 V,
about four UT at 125 C. The sinks' drop is now smaller. A sink diode of
1.5 um x 6 um in place of 1 um x 5 um lowers bias_sink by 26 mV at tt, and
resistors of 2 x 462 um in place of 2 x 520 um keep the sink current at 1.46
uA. The drop is 0.175 V at tt and 0.219 V at this crossing, where the sinks
keep 0.153 V and the loop margin is 58.83 deg (58.99 deg at OUT 0.5 V). The
seeded offset rises from 145 to 148 uV.

The candidates were judged by ``signoff sim`` of the loop, OTA, step,
settling and start-up benches up to the first failure, and the offset by a
seeded run of the OTA bench's nominal point over seeds 1 to 100. A listed
miss (the step and carry rows) was not allowed to worsen by more than a
tenth. The table gives the candidates in the order tried.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Outcome
   * - cascode bias diode of two fingers in place of four, folds 18 mV higher
     - 58.1 deg at the crossing, but the pair and cascodes lost headroom and
       the OTA gain fell to 68.3 dB at fast_hot and 68.8 dB at slow_cold
   * - sink diode 1.5 x 5 um, resistors 2 x 435 um
     - 60.2 deg, but the loop bench at slow_cold stopped on false points at
       codes 12 and 16 (mirror off, VC at 49 mV) after gmin stepping failed
   * - sink diode 1.5 x 5 um, resistors 2 x 430 um
     - 60.2 deg, but VC after the 255 to 0 step at fast_hot fell from 3.48
       to 3.06 mV (``step.vc_min_mv``, listed)
   * - sink diode 1.75 x 5 um, resistors 2 x 410 um
     - 60.7 deg, but VC after the 255 to 0 step at tt fell to 99.2 mV
       against 100 mV, and the offset rose to 154 uV
   * - sink diode 1.25 x 5 um, resistors 2 x 470 um
     - 58.7 deg and every row of those benches held, but the loop bench at ss,
       1.32 V, -40 C and OUT 0.5 V lost its operating point at code 12
   * - sink diode 1.25 x 5 um, resistors 2 x 465 um
     - the loop bench at ff, 1.32 V, -40 C and OUT 1.22 V lost its operating
       point at code 1
   * - sink diode 1 x 4 um, resistors 2 x 470 um
     - 58.4 deg, and the loop held at every crossing, but the step
       overshoot at slow_cold rose from 29.0 to 33.9 %
   * - sink diode 1.1 x 5 um, resistors 2 x 495 um
     - 56.6 deg, but the step bench at slow_cold lost its operating point
   * - sink diode 1.5 x 6 um, resistors 2 x 462 um (kept)
     - 58.83 deg, and every row of those benches and of CI run M held
       but the listed misses, VC at fast_hot 3.15 mV

Each lost operating point was a failure of ngspice's gmin and source
stepping that ended on the transient fallback, whose point the benches'
posts reject. Which bench lost its point moved with a few microns of
resistor, so before the bench runs every candidate had its first operating
points screened at the cold corners: the loop, step, settling, start-up,
rail, function and full-scale decks at slow_cold, the full-scale decks at
-40 C of tt and fast_hot, and the loop at ss and ff, 1.32 V, -40 C, with the
loop's 11 codes and 32 further codes at slow_cold and at ss and ff, 1.32 V,
-40 C. Seven more sink sizes failed that screen and the kept one passed it.
The mismatch samples and the staircase were not screened. In run M every
one of them started from its operating point.

3 Layout failures
=================

3.1 SUM partly open in LVS
--------------------------
The SUM spine ended short of the bottom row's via pad, so six SUM drains
formed a net of their own. The spine's extent now comes from the pad
positions.

3.2 Wire resistance hidden by capacitance-only extraction
---------------------------------------------------------
With 0.3 um lines and single vias, an R and C extraction of the ladder gave
INL of 0.068 LSB at fast_hot and 0.090 LSB at slow_cold, against 0.003 to
0.006 LSB with capacitance only. The errors sat at codes 32, 64 and 128, a
few ohms of unequal wiring between the branches of stages 1 to 3. Tracks and
trunks are now 0.8 um with via pairs, unit risers 0.98 um, and the bus
stacks have via pairs (0.039 to 0.044 LSB with R and C).

3.3 Drive edge after the wider lines
------------------------------------
The wide lines raised GS7's wiring to about 300 fF and the slow_cold drive
edge to 20.43 ns. Gate-only nets (VG, VSS, GS, GD) keep 0.3 um lines, which
gives 19.4 ns.

3.4 Whole-circuit R and C runs
------------------------------
The R and C extraction holds resistors up to 1e12 Ohm, and with it the
whole-circuit sweep at fast_hot fell back to a transient operating point
twice and reported 186 LSB, a false point. The R and C check was made on the
ladder bench alone.

4 Register and flow failures
============================

4.1 Register inputs with gate capacitance only
----------------------------------------------
With the register's kit cells in the function bench and nothing but gate
capacitance on their inputs, the tt transient stopped at a LOAD edge
(13.02 us, "timestep too small"). Each register input now carries 10 fF of
wiring, as a routed input would.

4.2 CLK pulse of 1 ns
---------------------
With a 1 ns CLK pulse the tt run stopped at 38.9973 us, where CODE7 and LOAD
rise together into an a21oi cell. Newton failed down to 6e-20 s steps, the
failure repeated exactly, and an itl4 of 40 did not help, which points at
the cell's device model rather than too few iterations. The bench uses a
3 ns pulse, which runs at the three corners. The cause is not found, so the
deck says that every corner must be rerun after any change to its edges.

4.3 Function bench CPU through the kit cells
--------------------------------------------
The register adds 352 MOSFETs to the whole circuit and about 120 time points
to every load, and the function bench went from 77 to 95 s of CPU to about
300 s at each corner. Putting each load's edges within about 6 ns saved
about 10 % of the time points. The rest is the device count.

4.4 Function figure at fast_hot
-------------------------------
The register resets to code 128, so code 0 is now loaded at 0.2 us from code
128 instead of starting from a DC point. At fast_hot the output has not
fully settled at code 0 by 3 us, which slows the step to code 255 that
follows, and the worst settled error rose from 4.65 to 5.73 LSB against
6.1 LSB. Every other code agrees with the earlier deck within 0.01 LSB. The
first hold was kept at 3 us, since a longer one would change what the bench
measures.

4.5 Stock power grid on a small core
------------------------------------
At 30 % utilisation the register's core was 43.7 um wide, and the stock
power grid failed (PDN-0185) because its TopMetal straps did not fit. The
die is now 100 um x 100 um with a 65 um core.

4.6 Yosys check on the mapped netlist
-------------------------------------
``check -assert`` reported B as undriven, because Yosys did not know the kit
cells. The netlist generator now reads the kit's Liberty with
``read_liberty -lib`` first.

4.7 Reset at time zero in the gate-level run
--------------------------------------------
The gate-level run saw no reset edge at time zero, so the reference model's
expected value stayed unknown. RST_N now starts high and is asserted at
1 ns.

4.8 Register input edges after the driver change
------------------------------------------------
With the two-stage drivers of 2.14 the function bench stopped at fast_hot
in run I, at 50.9973 us, 0.3 ns into a code input edge, with "timestep too
small" and code7 named as the trouble node. Each try below is ``signoff sim``
of the bench at the three corners, and each stopped the same way at one
corner or another, always during a register input or CLK edge.

.. list-table::
   :header-rows: 1

   * - Change
     - Outcome
   * - edges of 2 ns
     - slow_cold stopped at 37.0008 us
   * - relative tolerance of 1e-3, with 1 or 2 ns edges
     - tt stopped at 19.0007 us and 26.9976 us
   * - rshunt of 1e12 Ohm
     - tt stopped at 40.9973 us
   * - 20 fF of wiring
     - fast_hot stopped at 54.9975 us
   * - maximum step of 20 ns
     - tt stopped at 30.9973 us
   * - first-order integration (maxord 1)
     - still running after 16 minutes at each corner, stopped
   * - 10 kOhm source resistance, 100 ps with the wiring (kept)
     - tt 3.93 LSB, slow_cold 1.37 LSB, fast_hot 5.24 LSB

With 1 kOhm the input reached the gates of the register's a21oi cells with
a corner of about 10 ps, and the cells' Newton iterations failed on it down to
6e-20 s steps. With 10 kOhm the corner is rounded over 100 ps, which is still
short against the 3 ns set-up. The cause inside the cell's model is not
found, so every corner must be rerun after any change to the edges.
