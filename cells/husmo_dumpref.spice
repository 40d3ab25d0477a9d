* ==============================================================================
* husmo_dumpref.spice         Dump-node reference and source follower
* ==============================================================================
* The diode stack xmd, short fingers at high current density, sets the gate
* G of xmf, a wide follower of long fingers at low density, whose source is
* DUMP. The follower delivers the dump share on demand above the keep-alive
* sink xmk.
*
* DUMP = VGS(xmd) - VGS(xmf) is a multiple of UT plus the threshold gap
* between the 0.5 um and 2 um fingers, which takes out part of the PTAT
* slope (DUMP/UT falls from 10.3 at slow_cold to 7.7 at fast_hot). The
* follower's own swing over a 0 to 20 uA load would be UT ln 11 (82 mV at
* fast_hot), more than the DUMP window allows. xmpf and xmpc therefore return
* 1/25 of the follower current into xmd, which lifts G by about as much and
* holds DUMP within 15 mV over the load.

.subckt husmo_dumpref DUMP IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias input
* ------------------------------------------------------------------------------
* consumer diode for husmo_bias, gm/ID 20 (L=3u tables)
xpi  IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* gate reference feed and keep-alive reference, one I_DR each (0.26 uA)
xpd  G     IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpk  KB    IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* ------------------------------------------------------------------------------
* Gate reference
* ------------------------------------------------------------------------------
* seven 1 um / 0.5 um fingers in series, IC 2 to 5 over the load (L=0.5u
* tables' specific current)
xmd0 G  G G1 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd1 G1 G G2 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd2 G2 G G3 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd3 G3 G G4 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd4 G4 G G5 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd5 G5 G G6 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd6 G6 G VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
* 20 fingers of 8 um / 2 um, IC 0.03 to 0.3 over the load (L=2u tables)
xmf  FD G DUMP VSS sg13_lv_nmos w=160u l=2u ng=20 as=46.4p ad=46.4p ps=171.6u pd=171.6u

* Gate bypass. Above the load feedback's bandwidth the follower's output
* resistance would rise towards that of G (130 kOhm). The capacitor holds it
* near 1/gm, which keeps the VG loop's phase margin when ladder gate charge
* couples into DUMP (45 degrees at fast_hot without it, 68 with it).
xcg  G VSS cap_cmim w=75u l=75u

* load feedback: xmpf senses the follower current, xmpc returns 1/25 of it
xmpf FD FD VDD VDD sg13_lv_pmos w=12.5u l=0.5u ng=25 as=3.63p ad=3.63p ps=27u pd=27u
xmpc G  FD VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* ------------------------------------------------------------------------------
* Start-up charger
* ------------------------------------------------------------------------------
* With xcg on G, the one-I_DR feed takes about 10 us to bring G up after a
* fast supply ramp, and DUMP and VG wait for it. While ARM is high, xsw passes
* 8 I_DR (about 2 uA) from xpq into G. The ramp charges ARM through xca, and
* only the sense stack, a copy of the gate reference, discharges it as G
* nears its final value. Nothing holds ARM up, so the branch draws no current
* once it is off, and at the DC point ARM sits at VSS, 0.33 to 0.49 V under
* the switch source. A slow ramp leaves ARM low, and G then rises with the
* feed. xsw is 2 um long to keep its off-state leakage into G at 5 pA at
* fast_hot (11 pA at 0.5 um).
*
* xlk, an off device, gives ARM a DC path while G is dead, so that an
* operating point exists with the bias core stalled. Its leakage is too
* small to empty ARM during a ramp.

* source and switch
xpq  CHARGE IBIAS VDD    VDD sg13_lv_pmos w=32u l=3u ng=8 as=9.28p ad=9.28p ps=36.64u pd=36.64u
xsw  CHARGE ARM   G      VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* arm capacitor, 54 fF, and leaker
xca  ARM    VDD   cap_cmim w=6u l=6u
xlk  ARM    VSS   VSS    VSS sg13_lv_nmos w=0.5u l=2u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* sense stack, seven 1 um / 0.5 um fingers as in xmd
xms0 ARM G S1  VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xms1 S1  G S2  VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xms2 S2  G S3  VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xms3 S3  G S4  VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xms4 S4  G S5  VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xms5 S5  G S6  VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xms6 S6  G VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* ------------------------------------------------------------------------------
* Keep-alive sink
* ------------------------------------------------------------------------------
* 7 I_DR (1.8 uA, gm/ID 25, L=2u tables), above the gate-bias replica
* current (1.1 uA) that also returns through DUMP
xkb  KB   KB VSS VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmk  DUMP KB VSS VSS sg13_lv_nmos w=14u l=2u ng=7 as=4.06p ad=4.06p ps=18.06u pd=18.06u
.ends husmo_dumpref
