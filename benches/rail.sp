Husmo VG rail: regulator loop gain by double injection at the pass-device gate
* ==============================================================================
* rail.sp                     VG regulator loop gain, three codes
* ==============================================================================
* The loop is broken at the gate of the pass device xpass. Every path from VG
* back to VG (replica, x4 mirror, node P) ends on that one gate, and xpass is
* the only device that drives the rail, so the break sees the whole loop
* once. The gate is loaded by xpass's Cgs and by its Cgd to VG, which is why
* both a voltage and a current are injected there.
*
*   voltage injection   Tv = -v(return side)/v(driven side)
*   current injection   Ti = i(into return side)/i(into driven side)
*
* The return side is node P (mirror, reference sink and resistor xrp), the
* driven side the pass-device gate. The deck writes rail_c<code>.dat
* (frequency, complex Tv and Ti) and rail_dc.dat (code, output current, VG);
* husmo.post combines them as Middlebrook's loop gain.

* At -40 C the operating point of some codes fails plain Newton, and
* ngspice's transient fallback then stops on an unsettled point (SUM 1.5 mV
* under DUMP). Gmin stepping in steps of a factor of 100 finds every point.
.option gminfactor=100

.param code      = 128
.param rbit      = 1k
.param vout_bias = {vdd/2 + 0.1}
.func  bit(c, k) {floor((c + 0.5)/2**k) - 2*floor((c + 0.5)/2**(k + 1))}

* ------------------------------------------------------------------------------
* Gate-bias block with the pass-device gate brought out
* ------------------------------------------------------------------------------
* Device for device a copy of cells/husmo_gatebias.spice, except that xpass
* has its gate on PD; tests/test_post.py compares the two.
.subckt husmo_gatebias_cut VG DUMP IBIAS VDD VSS PR PD
xpi  IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpn  NB    IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xnb  NB NB VSS VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xns  PR NB VSS VSS sg13_lv_nmos w=12u l=2u ng=6 as=3.48p ad=3.48p ps=15.48u pd=15.48u
xnr  HR NB VSS VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xnl  VG NB VSS VSS sg13_lv_nmos w=16u l=2u ng=8 as=4.64p ad=4.64p ps=20.64u pd=20.64u
xrep1 H  VG Q1   VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xrep0 Q1 VG DUMP VSS sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xph  H H VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2 as=0.58p ad=0.58p ps=3.16u pd=3.16u
xpm  PR H VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8 as=2.32p ad=2.32p ps=12.64u pd=12.64u
xphr HR HR VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrp  PR HR VDD rppd w=0.5u l=140u
xpass VG PD VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8 as=2.32p ad=2.32p ps=12.64u pd=12.64u
xcg0 VG VSS cap_cmim w=75u l=75u
xcg1 VG VSS cap_cmim w=75u l=75u
xcg2 VG VSS cap_cmim w=75u l=75u
xcg3 VG VSS cap_cmim w=75u l=75u
xcg4 VG VSS cap_cmim w=75u l=75u
xcg5 VG VSS cap_cmim w=75u l=75u
xcg6 VG VSS cap_cmim w=75u l=75u
xcg7 VG VSS cap_cmim w=75u l=75u
.ends husmo_gatebias_cut

* ------------------------------------------------------------------------------
* Top level with the rail loop cut
* ------------------------------------------------------------------------------
* Same blocks and wire loads as husmo, so VG carries the ladder gates and the
* drivers, DUMP comes from husmo_dumpref and the bias from husmo_bias.
.subckt husmo_railcut VDD VSS IREF OUT B7 B6 B5 B4 B3 B2 B1 B0 PR PD

* bias and references
xbias IB_OTA IB_GB IB_DR VDD VSS husmo_bias
xdr   DUMP IB_DR VDD VSS husmo_dumpref
xgb   VG DUMP IB_GB VDD VSS PR PD husmo_gatebias_cut

* regulated cascode
xota  DUMP SUM VC SUM IB_OTA VDD VSS husmo_ota
xmc   OUT SUM VC VSS husmo_cascode

* ladder and drivers
xlad  IREF SUM DUMP VG GS7 GS6 GS5 GS4 GS3 GS2 GS1 GS0
+     GD7 GD6 GD5 GD4 GD3 GD2 GD1 GD0 VSS husmo_ladder
xdrv  B7 B6 B5 B4 B3 B2 B1 B0 GS7 GS6 GS5 GS4 GS3 GS2 GS1 GS0
+     GD7 GD6 GD5 GD4 GD3 GD2 GD1 GD0 VG VDD VSS husmo_drivers

* wire loads between blocks
xwvc  VC   VSS cparasitic c=30f
xwsum SUM  VSS cparasitic c=40f
xwdmp DUMP VSS cparasitic c=60f
xwvg  VG   VSS cparasitic c=80f
.ends husmo_railcut

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------
* supply
vdd vdd 0 {vdd}

* bits through the register's output resistance
vb7 b7s 0 {vdd*bit(code, 7)}
vb6 b6s 0 {vdd*bit(code, 6)}
vb5 b5s 0 {vdd*bit(code, 5)}
vb4 b4s 0 {vdd*bit(code, 4)}
vb3 b3s 0 {vdd*bit(code, 3)}
vb2 b2s 0 {vdd*bit(code, 2)}
vb1 b1s 0 {vdd*bit(code, 1)}
vb0 b0s 0 {vdd*bit(code, 0)}
rb7 b7s b7 {rbit}
rb6 b6s b6 {rbit}
rb5 b5s b5 {rbit}
rb4 b4s b4 {rbit}
rb3 b3s b3 {rbit}
rb2 b2s b2 {rbit}
rb1 b1s b1 {rbit}
rb0 b0s b0 {rbit}

* reference sink, 20 uA with 50 MOhm and 0.5 pF of mirror output
vrefm ref refs 0
iref  refs 0 20u
rref  refs 0 50meg
cref  refs 0 0.5p

* next stage holding OUT
vout  outs 0 {vout_bias}
rout  outs out 1k
cout  out  0 2p

* injection: vret senses the current into node P, vinj drives the gate
vret pj pr 0
vinj pd pj dc 0 ac 1
iinj 0 pj dc 0 ac 0

xdut vdd 0 ref out b7 b6 b5 b4 b3 b2 b1 b0 pr pd husmo_railcut

.control
set wr_singlescale
set wr_vecnames
save v(pj) v(pd) i(vret) i(vinj) i(vout) v(xdut.vg)

foreach c 0 128 255
  alterparam code = $c
  reset
  op
  let iout = -i(vout)
  let vg   = v(xdut.vg)
  set iout_$c = "$&iout"
  set vg_$c = "$&vg"

  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 1g
  let tv = -v(pj)/v(pd)
  set vplot = "$curplot"

  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1g
  let ti = i(vret)/(-i(vinj))
  let tv = {$vplot}.tv
  wrdata rail_c{$c}.dat tv ti
  destroy all
end

* operating point of each code, as a table
setplot new
let point = vector(3)
setscale point
let code = vector(3)
let iout = vector(3)
let vg   = vector(3)
let code[0] = 0
let code[1] = 128
let code[2] = 255
let iout[0] = $iout_0
let iout[1] = $iout_128
let iout[2] = $iout_255
let vg[0] = $vg_0
let vg[1] = $vg_128
let vg[2] = $vg_255
wrdata rail_dc.dat code iout vg
.endc
.end
