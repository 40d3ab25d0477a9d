* ==============================================================================
* husmo_bias.spice            Specific-current bias reference
* ==============================================================================
* MR, a triode stack of ladder units, is the resistor of a beta multiplier.
* Its gate comes from M5, a diode stack of the same units, so the core current
* is a fixed multiple of the unit's specific current. The pair M1/M2 puts
* about UT ln 4 across MR.
*
* M1 and M2 are cascoded from VR, so both drains sit near 0.16 V and the
* pair's drain-induced offset cancels. M1 is made a diode through the source
* follower MF rather than directly, because at fast_hot its gate is only
* 30 mV above VSS and a plain diode would leave saturation.
*
* Operating points are at tt. The core branch current I_A is 0.54 uA at tt,
* 0.44 uA at slow_cold and 0.70 uA at fast_hot. MR and M5 work in moderate
* inversion, where the current moves about 3.5 % for 1 % of branch ratio, and
* the core settles with a time constant of a few microseconds. Halving that
* sensitivity would take about 33 units per stack.

.subckt husmo_bias IB_OTA IB_GB IB_DR VDD VSS

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
* gm/ID 16 (L=3u tables); the long channel keeps the branch ratio within 2 %
xpb  PG PG VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpa  D1 PG VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* branch C carries 2 I_A, so M5 puts MR at twice its own branch's inversion
xpc1 VR PG VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpc2 VR PG VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* ------------------------------------------------------------------------------
* Pair, K = 4
* ------------------------------------------------------------------------------
* ladder units; M1 at IC 0.14, gm/ID 28 (L=3u tables)
xm1  C1 G1 VSS VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xm2a C2 G1 X   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xm2b C2 G1 X   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xm2c C2 G1 X   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xm2d C2 G1 X   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u

* cascodes at gm/ID 30 (L=2u tables) hold both pair drains near 0.16 V
xc1  D1 VR C1 VSS sg13_lv_nmos w=20u l=2u as=9.6p ad=9.6p ps=40.96u pd=40.96u
xc2  PG VR C2 VSS sg13_lv_nmos w=20u l=2u as=9.6p ad=9.6p ps=40.96u pd=40.96u

* diode connection of M1; MF at IC about 7 (specific current of the L=5u
* tables) lifts D1 one VGS above G1, and xms sinks its 0.16 uA
xmf  VDD D1 G1  VSS sg13_lv_nmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xms  G1  VR VSS VSS sg13_lv_nmos w=0.5u l=6u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* ------------------------------------------------------------------------------
* Triode resistor MR and its gate diode M5
* ------------------------------------------------------------------------------
* 13 ladder units in series each (W/L 0.38). M5 carries 2 I_A at IC 3.5
* (L=3u tables), and MR, at the same gate voltage with VDS = VX, conducts
* I_A; every quantity in that balance is a ratio.
xr0  X    VR R1   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr1  R1   VR R2   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr2  R2   VR R3   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr3  R3   VR R4   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr4  R4   VR R5   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr5  R5   VR R6   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr6  R6   VR R7   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr7  R7   VR R8   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr8  R8   VR R9   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr9  R9   VR R10  VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr10 R10  VR R11  VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr11 R11  VR R12  VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xr12 R12  VR VSS  VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u

xd0  VR   VR T1   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd1  T1   VR T2   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd2  T2   VR T3   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd3  T3   VR T4   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd4  T4   VR T5   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd5  T5   VR T6   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd6  T6   VR T7   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd7  T7   VR T8   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd8  T8   VR T9   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd9  T9   VR T10  VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd10 T10  VR T11  VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd11 T11  VR T12  VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xd12 T12  VR VSS  VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* ladder units on G1, cascoded like M1 so that their drains match C1

* IB_OTA: 2 I_A (1.1 uA at tt)
xo1a O1 G1 VSS VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xo1b O1 G1 VSS VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xk1a IB_OTA VR O1 VSS sg13_lv_nmos w=20u l=2u as=9.6p ad=9.6p ps=40.96u pd=40.96u
xk1b IB_OTA VR O1 VSS sg13_lv_nmos w=20u l=2u as=9.6p ad=9.6p ps=40.96u pd=40.96u

* IB_GB: I_A (0.55 uA at tt)
xo2  O2 G1 VSS VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xk2  IB_GB VR O2 VSS sg13_lv_nmos w=20u l=2u as=9.6p ad=9.6p ps=40.96u pd=40.96u

* IB_DR: two units in series, I_A / 2 (0.26 uA at tt)
xo3a O3 G1 O3M VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xo3b O3M G1 VSS VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xk3  IB_DR VR O3 VSS sg13_lv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* While VR is low, the weak pull-up holds ST high and xss pulls PG down, which
* turns the PMOS mirror on. Once VR is up, xsd holds ST near VSS and the branch
* draws only the pull-up's 0.15 uA. xss is long because at fast_hot a 1 um
* device leaks 0.1 uA from PG at VGS = 0 and moves the core current by 25 %.
xsu1 ST  VSS SU1 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xsu2 SU1 VSS SU2 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xsu3 SU2 VSS SU3 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xsu4 SU3 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xsd  ST  VR  VSS VSS sg13_lv_nmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xss  PG  ST  VSS VSS sg13_lv_nmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u
.ends husmo_bias
