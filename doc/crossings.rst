=======================
Husmo crossing corners
=======================

1 Runs
======

Each block's shortest bench was run once, outside CI, at the crossings of
process, supply, temperature and passives that the specification's ranges
allow, with ``make crossings`` (configuration ``crossings/husmo_crossings.toml``,
the extracted ladder and drivers, every other block from its schematic). The
figures below are from the run of 2026-12-25 on commit 063cf74, whose run
folders are under ``build/crossings``. husmo_dumpref, husmo_ota and
husmo_drivers were redesigned after that run and have not been run at the
crossings, so the DUMP, dump reference and OTA columns describe the earlier
blocks. The loop bench was run at every crossing on the circuits of commit
f352a22, with OUT at 0.5 V and at VDD - 0.1 V (run L, ``signoff sim
crossings/husmo_crossings.toml loop``, 2026-12-26). The DUMP and dump
reference columns
come from a second run of the dumpref bench alone on 2026-12-25, after the
bench gained the gate-bias replica that returns its current through DUMP
(``doc/failures.rst`` 2.6). The rail margin column was repeated on commit
d9367f2, after the rail bench began to step gmin by a factor of 100. Every
operating point then converged without ngspice's transient fallback, and
every margin agreed with the first run within 0.1 deg. The fullscale figure
is the worst of
the bench's eight supply, temperature and output combinations at each
crossing.

The crossings are named as follows.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_low_hot
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ff_high_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ss_high_cold
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ss_bcs
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - ff_wcs
     - ff
     - 1.2 V
     - 27 C
     - wcs
   * - sf, fs
     - sf, fs
     - 1.2 V
     - 27 C
     - typical

2 Results
=========

The table gives the figures that the project's rows judge, with tt for
comparison. A figure outside its row's limit is marked as missed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bias core (uA)
     - VG (V)
     - Drain-end I_REF/I_Dsat
     - Rail output (Ohm)
     - Rail recovery (us)
     - Rail margin (deg)
     - DUMP (V)
     - Dump reference (uA)
     - OTA gain (dB)
     - OTA (uA)
     - Full-scale error (%)
   * - tt
     - 2.47
     - 0.451
     - 0.907
     - 931
     - 0.060
     - 64.0
     - 0.219 to 0.248
     - 22.38
     - 82.2
     - 10.56
     - 0.149
   * - ss_low_hot
     - 2.16
     - 0.462
     - 0.919
     - 1520 (missed)
     - 0.104 (missed)
     - 68.9
     - 0.264 to 0.300
     - 22.37
     - 72.3
     - 9.07
     - 0.144
   * - ff_low_hot
     - 2.77
     - 0.392
     - 0.894
     - 1136
     - 0.068
     - 61.6
     - 0.251 to 0.281
     - 23.06
     - 70.5
     - 12.62
     - 0.110
   * - ff_high_cold
     - 2.71
     - 0.427
     - 0.895
     - 625
     - 0.042
     - 59.2
     - 0.186 to 0.211
     - 22.34
     - 90.1
     - 12.17
     - 0.146
   * - ss_high_cold
     - 2.22
     - 0.515
     - 0.911
     - 744
     - 0.053
     - 63.9
     - 0.207 to 0.233
     - 22.06
     - 91.6
     - 9.85
     - 0.196
   * - ss_bcs
     - 2.25
     - 0.495
     - 0.914
     - 1085
     - 0.068
     - 65.5
     - 0.229 to 0.259
     - 22.23
     - 82.6
     - 9.59
     - 0.170
   * - ff_wcs
     - 2.70
     - 0.409
     - 0.899
     - 806
     - 0.054
     - 62.5
     - 0.209 to 0.237
     - 22.53
     - 81.4
     - 11.68
     - 0.126
   * - sf
     - 2.42
     - 0.477
     - 0.908
     - 951
     - 0.052
     - 64.4
     - 0.226 to 0.256
     - 22.32
     - 81.6
     - 10.57
     - 0.172
   * - fs
     - 2.52
     - 0.426
     - 0.905
     - 913
     - 0.098
     - 63.6
     - 0.212 to 0.241
     - 22.43
     - 82.7
     - 10.60
     - 0.129

The bias core starts at every crossing (27.5 us at ss_low_hot, its
slowest). The earlier dump stage kept its follower current at 0.545 uA or
more and the earlier OTA kept 70 dB at every crossing. Neither figure has
been measured on the present blocks at the crossings.

The regulated-cascode loop margin of run L, the worst of the loop bench's
11 codes, is given below for both ends of the output range. Every crossing
holds the 55 deg limit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - OUT 0.5 V (deg)
     - OUT VDD - 0.1 V (deg)
     - Worst code
   * - tt
     - 72.85
     - 72.64
     - 0
   * - ss_low_hot
     - 70.32
     - 70.09
     - 0
   * - ff_low_hot
     - 58.99
     - 58.83
     - 255
   * - ff_high_cold
     - 66.52
     - 66.30
     - 0
   * - ss_high_cold
     - 79.72
     - 78.86
     - 128
   * - ss_bcs
     - 67.28
     - 67.09
     - 0
   * - ff_wcs
     - 65.24
     - 64.97
     - 0
   * - sf
     - 73.19
     - 72.99
     - 0
   * - fs
     - 72.33
     - 72.12
     - 0

3 Misses
========

Two rows miss at one crossing. Both are listed in ``signoff/pending`` under
the crossing configuration's name. The loop margin is lowest at ff_low_hot,
58.83 deg at code 255 with OUT at VDD - 0.1 V (run L), where the OTA's
folded sinks have the least headroom (``doc/failures.rst`` 2.17).

The VG rail's output resistance and recovery miss at ss_low_hot (1520 Ohm
and 0.104 us against 1300 Ohm and 0.1 us). Three attempts on a copy did not
close it without costing the rail margin elsewhere (``doc/failures.rst``
2.9).

The dump reference drew 24.53 uA at ff_low_hot in the first run, against
24 uA. The bench then loaded DUMP with the whole 20 uA and no replica
current, and with the replica in place the worst crossing is 23.06 uA
(``doc/failures.rst`` 2.6).

The ladder's and the drivers' own benches take VG and DUMP from a table of
the three sign-off corners, so they were not run at the crossings. The
whole-circuit fullscale bench, which runs both drawn cells, was.
