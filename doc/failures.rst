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
