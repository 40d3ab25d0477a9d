* ==============================================================================
* husmo_dumpref.spice         Dump-node reference, flipped-voltage follower
* ==============================================================================

.subckt husmo_dumpref DUMP IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias input
* ------------------------------------------------------------------------------
* consumer diode for husmo_bias, gm/ID 20 (L=3u tables)
xpi  IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* gate reference feed and keep-alive reference, one I_DR each (0.26 uA)
xpd  G     IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpk  KB    IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* follower feed, 4 I_DR
xpb  X     IBIAS VDD VDD sg13_lv_pmos w=20u l=3u ng=5 as=5.8p ad=5.8p ps=22.9u pd=22.9u

* ------------------------------------------------------------------------------
* Gate reference
* ------------------------------------------------------------------------------
xmd0 G  G G1 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd1 G1 G G2 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd2 G2 G G3 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd3 G3 G G4 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd4 G4 G G5 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd5 G5 G G6 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd6 G6 G VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* ------------------------------------------------------------------------------
* Flipped-voltage follower
* ------------------------------------------------------------------------------
xmf  X   G DUMP VSS sg13_lv_nmos w=140u l=1u ng=14 as=40.6p ad=40.6p ps=148.12u pd=148.12u
xsh  DUMP X VDD VDD sg13_lv_pmos w=24u l=1u ng=6 as=6.96p ad=6.96p ps=27.48u pd=27.48u
xcc  X   DUMP cap_cmim w=26u l=26u
xrz  X   XZ   VDD rppd w=0.5u l=96u
xcz  XZ  DUMP cap_cmim w=37u l=37u
xcg  G   VSS  cap_cmim w=37u l=37u

* ------------------------------------------------------------------------------
* Keep-alive sink
* ------------------------------------------------------------------------------
xkb0 KB   KB KM  VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xkb1 KM   KB VSS VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmk0 DUMP KB KS  VSS sg13_lv_nmos w=22u l=2u ng=11 as=6.38p ad=6.38p ps=28.38u pd=28.38u
xmk1 KS   KB VSS VSS sg13_lv_nmos w=22u l=2u ng=11 as=6.38p ad=6.38p ps=28.38u pd=28.38u
.ends husmo_dumpref
