* ==============================================================================
* husmo_dumpref.spice         Dump-node reference, flipped-voltage follower
* ==============================================================================
* DUMP = VGS(xmd) - VGS(xmf), the diode stack at high current density against
* the follower xmf at about 1/100 of it. xmf runs at the fixed feed current of
* xpb, so DUMP does not move with the load. The loop through X turns the PMOS
* shunt xsh on as far as the ladder draws, and the keep-alive sink xmk takes
* the feed current and the gate-bias replica current (1.1 to 1.6 uA) at code
* 255. Every path around the loop inverts once, so there is no positive
* feedback at any load.

.subckt husmo_dumpref DUMP IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias input
* ------------------------------------------------------------------------------
* consumer diode for husmo_bias, gm/ID 20 (L=3u tables)
xpi  IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* gate reference feed and keep-alive reference, one I_DR each (0.26 uA)
xpd  G     IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpk  KB    IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* follower feed, 5 I_DR (1.3 uA)
xpb  X     IBIAS VDD VDD sg13_lv_pmos w=20u l=3u ng=5 as=5.8p ad=5.8p ps=22.9u pd=22.9u

* ------------------------------------------------------------------------------
* Gate reference
* ------------------------------------------------------------------------------
* seven 1 um / 0.5 um fingers in series, IC 2 to 5 (L=0.5u tables)
xmd0 G  G G1 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd1 G1 G G2 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd2 G2 G G3 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd3 G3 G G4 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd4 G4 G G5 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd5 G5 G G6 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd6 G6 G VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* Gate bypass, 2 pF. xmf's Cgs couples DUMP into G (130 kOhm), and without
* the capacitor the loop margin at zero load falls from 58 to 52 degrees.
xcg  G   VSS  cap_cmim w=37u l=37u

* ------------------------------------------------------------------------------
* Flipped-voltage follower
* ------------------------------------------------------------------------------
* Fourteen 10 um / 1 um fingers. 1 um fingers lose threshold faster with
* temperature than the 0.5 um stack, which adds to the PTAT slope of DUMP
* (0.20 V at slow_cold, 0.23 V at tt, 0.28 V at fast_hot).
xmf  X   G DUMP VSS sg13_lv_nmos w=140u l=1u ng=14 as=40.6p ad=40.6p ps=148.12u pd=148.12u

* Shunt hold-off. With the bias core stalled nothing else holds X, and the
* shunt would pull DUMP towards VDD and let the ladder work without a bias,
* which hides the stall. Eight long devices in series give X 30 to 60 nA.
xpu1 X   VSS PU1 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu2 PU1 VSS PU2 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu3 PU2 VSS PU3 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu4 PU3 VSS PU4 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu5 PU4 VSS PU5 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu6 PU5 VSS PU6 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu7 PU6 VSS PU7 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu8 PU7 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u

* shunt, 25 uA at VSG 0.57 V at slow_cold, so X stays above 0.5 V; short, to
* keep the gate small for the VG rail (see below)
xsh  DUMP X VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3 as=3.48p ad=3.48p ps=13.74u pd=13.74u

* Compensation. xcc (0.75 pF) from the shunt gate to its drain makes the
* shunt a diode above the crossover and holds the margin at high load, where
* the ladder puts 7 pF on DUMP. The 4 pF behind 75 kOhm adds a zero near
* 0.5 MHz for zero load, where the DUMP pole sits near the crossover, and
* keeps DUMP stiff at the OTA loop's crossover at code 255 (with 2 pF the OTA
* loop keeps 53 degrees there at fast_hot, with an ideal DUMP 58). A larger
* xcc or a smaller resistor slows the loop at high load, which then lets DUMP
* follow VG through the ladder and costs the VG rail its margin at fast_hot
* (49 degrees with 1 pF and 50 kOhm). xrz has its body on VDD because with
* it on VSS the operating point at slow_cold fails Newton, gmin and source
* stepping.
xcc  X   DUMP cap_cmim w=22u l=22u
xrz  X   XZ   VDD rppd w=0.5u l=144u
xcz  XZ  DUMP cap_cmim w=52u l=52u

* ------------------------------------------------------------------------------
* Keep-alive sink
* ------------------------------------------------------------------------------
* 11 I_DR (2.9 uA): the 5 I_DR feed plus the largest replica current, with
* at least 0.3 uA left for the shunt. DUMP sits 0.13 V under KB at slow_cold
* and 0.12 V over it at fast_hot. Self-cascoded, the copy stays within -4 and
* +8 % of 11 I_DR there (a plain 4 um mirror: -6 and +11 %).
xkb0 KB   KB KM  VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xkb1 KM   KB VSS VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmk0 DUMP KB KS  VSS sg13_lv_nmos w=22u l=2u ng=11 as=6.38p ad=6.38p ps=28.38u pd=28.38u
xmk1 KS   KB VSS VSS sg13_lv_nmos w=22u l=2u ng=11 as=6.38p ad=6.38p ps=28.38u pd=28.38u
.ends husmo_dumpref
