Husmo loop: regulated-cascode loop gain by double injection at VC
* ==============================================================================
* loop.sp                     Loop gain of the OTA and MC loop, by code
* ==============================================================================
* The loop is cut at VC, between the OTA output (vco) and the gate of MC (vc).
* CFF loads the gate side about as heavily as the OTA output is driven, so
* neither injection alone gives the loop gain. Each code gets one operating
* point and two AC sweeps, whose ratios are written as they are:
*   voltage injection   tv = -v(vj)/v(vc)                 loop_c<code>_tv.dat
*   current injection   ti = i(into OTA side)/i(into gate) loop_c<code>_ti.dat
* husmo.post combines them (Middlebrook) and finds the phase margin; the DC
* output current of each code goes to loop_dc.dat. Code 0 is judged too, since
* the keep-alive sink holds the loop closed there. Each analysis starts from a
* reset circuit, because at -40 C an AC operating point searched from the
* previous analysis's last solution can fail gmin and source stepping.

* At -40 C the operating point of some codes fails plain Newton, and
* ngspice's transient fallback then stops on an unsettled point (SUM 1.5 mV
* under DUMP). Gmin stepping in steps of a factor of 100 finds every point.
.option gminfactor=100

.param code      = 128
.param vout      = 0.85
.param rbit      = 1k
.func  bit(c, k) {floor((c + 0.5)/2**k) - 2*floor((c + 0.5)/2**(k + 1))}

* ------------------------------------------------------------------------------
* Top level with the loop cut at VC
* ------------------------------------------------------------------------------
* Same blocks and wire loads as husmo; only VC is split.
.subckt husmo_loopcut VDD VSS IREF OUT B7 B6 B5 B4 B3 B2 B1 B0 VCO VC

* bias and references
xbias IB_OTA IB_GB IB_DR VDD VSS husmo_bias
xdr   DUMP IB_DR VDD VSS husmo_dumpref
xgb   VG DUMP IB_GB VDD VSS husmo_gatebias

* regulated cascode, open between VCO and VC
xota  DUMP SUM VCO SUM IB_OTA VDD VSS husmo_ota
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
.ends husmo_loopcut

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

* next stage holding OUT at vout
vnext outs 0 {vout}
rout  outs out 1k
cout  out  0 2p

* loop injection: a voltage in series between the OTA output and the gate of
* MC, and a current into the junction; vota senses the OTA side's current
vota vj vco 0
vinj vc vj dc 0 ac 1
iinj 0 vj dc 0 ac 0

xdut vdd 0 ref out b7 b6 b5 b4 b3 b2 b1 b0 vco vc husmo_loopcut

.control
set wr_singlescale
set wr_vecnames
save v(vj) v(vc) i(vnext) i(vota) i(vinj)

foreach c 0 1 2 4 8 12 16 32 85 128 255
  alterparam code = $c
  reset
  op
  let iout = -i(vnext)
  set iout_$c = "$&iout"

  reset
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 1g
  let tv = -v(vj)/v(vc)
  wrdata loop_c{$c}_tv.dat tv

  reset
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1g
  let ti = i(vota)/(-i(vinj))
  wrdata loop_c{$c}_ti.dat ti
  destroy all
end

* DC output current at each code, as a table
setplot new
let point = vector(11)
setscale point
let code = vector(11)
let iout = vector(11)
let code[0] = 0
let code[1] = 1
let code[2] = 2
let code[3] = 4
let code[4] = 8
let code[5] = 12
let code[6] = 16
let code[7] = 32
let code[8] = 85
let code[9] = 128
let code[10] = 255
let iout[0] = $iout_0
let iout[1] = $iout_1
let iout[2] = $iout_2
let iout[3] = $iout_4
let iout[4] = $iout_8
let iout[5] = $iout_12
let iout[6] = $iout_16
let iout[7] = $iout_32
let iout[8] = $iout_85
let iout[9] = $iout_128
let iout[10] = $iout_255
wrdata loop_dc.dat code iout
.endc
.end
