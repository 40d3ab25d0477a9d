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
while the supply is still at zero. The start-up and settling benches now draw
the reference through an NMOS mirror (w=80u l=4u), which cannot pull IREF
below ground, and which shows a dip of IREF under its saturation voltage.

2 Circuit failures
==================

2.1 Slow recovery after large code steps
----------------------------------------
The first function run, with a new code every 2 us, failed by 254 LSB at
code 255 after code 0. At code 0 MC carries no current, the loop opens, and
the OTA's first-stage output (node ``out1``) rails at VDD. On the step to
code 255 that node slews at about 0.1 V/us, because only the small folded
branch current is left to charge the 0.8 pF Miller capacitor, so MC stays off
for about 3 us, and the output then overshoots to 27.7 uA before it settles
near 8 us (tt, ``build/work`` debug run of the settling deck with codes 0 and
255). The midscale carry, which moves VC only a little, settles in 0.58 us.
The function bench now loads a code every 10 us, and the recovery itself is
still open: it needs a VC floor or a keep-alive current through MC at code 0,
and more slew current at ``out1``. It is listed in ``signoff/pending``.

2.2 Midscale carry over 1 us
----------------------------
With the OTA as committed, the midscale carry settles in 1.41 us at tt,
1.90 us at slow_cold and 1.58 us at fast_hot (clean-clone CI run), where an
earlier cut of the same OTA settled in 0.58 us at tt. The cause is the same
small slew current at the first-stage output as in 2.1. The settling row is
listed in ``signoff/pending`` until the OTA gets more slew current there.
