* ==============================================================================
* husmo_gatebias.spice        Ladder gate-bias replica and VG rail
* ==============================================================================
* The replica xrep, two ladder units in series with the source on DUMP, is
* held at a fixed multiple of the unit's specific current. Its drain current
* is mirrored four times onto P against the reference sink xns, and P drives
* the PMOS pass device xpass that sources the rail. The ladder's drain ends
* share VG and DUMP with the replica's source, so they sit at its inversion
* level.
*
* The rail capacitance (about 70 pF with the gates) is the dominant pole, and
* the loop crosses over near 2 MHz. xrp ties P to HR, a diode that sits at P's
* potential because it runs at the pass device's current density, and keeps
* the P pole well above the crossover. An NMOS follower cannot drive the
* rail, because its gate would have to rise above VDD at slow_cold.

.subckt husmo_gatebias VG DUMP IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias input
* ------------------------------------------------------------------------------
* consumer diode for husmo_bias, gm/ID 16 (L=3u tables)
xpi  IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpn  NB    IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* NMOS reference, 2 um fingers at gm/ID 21 (L=2u tables)
xnb  NB NB VSS VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* replica reference on P: 6 fingers at gm/ID 20 (L=2u tables), 4.4 uA with
* the drain-induced gain of P sitting 0.5 V above NB
xns  P  NB VSS VSS sg13_lv_nmos w=12u l=2u ng=6 as=3.48p ad=3.48p ps=15.48u pd=15.48u

* feed of the resistor's end point HR: one finger (0.74 uA at tt)
xnr  HR NB VSS VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* rail bleed, the pass device's only DC load: 8 fingers (5.2 uA at tt)
xnl  VG NB VSS VSS sg13_lv_nmos w=16u l=2u ng=8 as=4.64p ad=4.64p ps=20.64u pd=20.64u

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
* two ladder units in series (W/L 2.5) at 1.1 uA, IC 0.55 (L=3u tables): the
* drain-end inversion of I_REF/I_Dsat 0.9 just past pinch-off. A stack of
* four was tried, and its inner nodes cost over 20 degrees of phase margin.
xrep1 H  VG Q1   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xrep0 Q1 VG DUMP VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u

* ------------------------------------------------------------------------------
* Error path
* ------------------------------------------------------------------------------
* replica diode and its x4 mirror onto P, 1 um fingers at gm/ID 18 (L=0.5u
* tables) for a small P capacitance
xph  H H VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2 as=0.58p ad=0.58p ps=3.16u pd=3.16u
xpm  P H VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8 as=2.32p ad=2.32p ps=12.64u pd=12.64u

* P pole: xrp to HR, a diode at the pass device's density outside the loop.
* Tied to H instead, xrp would close a local loop through the x4 mirror and
* cut P's resistance fivefold. The body terminal is on VDD (n-well), which
* keeps the resistor inside its model's voltage range.
xphr HR HR VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrp  P HR VDD rppd w=0.5u l=140u

* ------------------------------------------------------------------------------
* Rail output
* ------------------------------------------------------------------------------
* pass device, 8 fingers at HR's current density (gm/ID 18, L=0.5u tables)
xpass VG P VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8 as=2.32p ad=2.32p ps=12.64u pd=12.64u

* rail capacitor, 8 x 8.4 pF
xcg0 VG VSS cap_cmim w=75u l=75u
xcg1 VG VSS cap_cmim w=75u l=75u
xcg2 VG VSS cap_cmim w=75u l=75u
xcg3 VG VSS cap_cmim w=75u l=75u
xcg4 VG VSS cap_cmim w=75u l=75u
xcg5 VG VSS cap_cmim w=75u l=75u
xcg6 VG VSS cap_cmim w=75u l=75u
xcg7 VG VSS cap_cmim w=75u l=75u
.ends husmo_gatebias
