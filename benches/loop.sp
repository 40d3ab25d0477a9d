Husmo loop: regulated-cascode loop gain by voltage injection at VC
* ==============================================================================
* loop.sp                     Loop gain of the OTA and MC loop, by code
* ==============================================================================
* The whole circuit, with the loop broken at VC by an AC source between the
* OTA output (vco) and the gate of MC (vc). CFF makes the gate side about as
* low in impedance as the OTA output above 1 MHz, so the voltage ratio alone
* reads |T| up to 25 % low near crossover and above 1 at 1 GHz. A second
* sweep injects a current at the same point, and the two give the exact loop
* gain of the break (za/zb is the OTA side's impedance over the gate side's):
*   voltage injection   Tv = -v(vco)/v(vc) = T + za/zb
*   current injection   K  = i(into OTA side)/i(into gate side) = (1 + T) zb/za
*   T = (Tv K - 1)/(K + 1), closed-loop error 1/(1 + T), margin 180 + arg T
* Each code gets one operating point and two AC sweeps. The deck writes
* loop_c<code>.dat (frequency, real and imaginary T) and loop_dc.dat (code,
* output current); husmo.post turns them into the phase margin. Code 0 is run
* as well and only noted, since MC then carries leakage alone.

.param code      = 128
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
xota  DUMP SUM VCO IB_OTA VDD VSS husmo_ota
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

* next stage holding OUT
vout  outs 0 0.85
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
save v(vj) v(vc) i(vout) i(vota) i(vinj)

foreach c 1 2 4 8 12 16 32 85 128 255
  alterparam code = $c
  reset
  op
  let iout = -i(vout)
  set iout_$c = "$&iout"

  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 1g
  let tv = -v(vj)/v(vc)
  set vplot = "$curplot"

  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1g
  let k = i(vota)/(-i(vinj))
  let tvolt = {$vplot}.tv
  let T = (tvolt*k - 1)/(k + 1)
  wrdata loop_c{$c}.dat T
  destroy all
end

* code 0: MC carries leakage only, so this is a note and no figure
alterparam code = 0
reset
op
let vc0 = v(vc)
set vc_0 = "$&vc0"
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
let tmag = mag(-v(vj)/v(vc))
let tlow = tmag[0]
let tmax = vecmax(tmag)
echo "note: code 0 has VC at $vc_0 V, voltage-injection |T| at 10 Hz $&tlow, at most $&tmax"
destroy all

* DC output current at each code, as a table
setplot new
let point = vector(10)
setscale point
let code = vector(10)
let iout = vector(10)
let code[0] = 1
let code[1] = 2
let code[2] = 4
let code[3] = 8
let code[4] = 12
let code[5] = 16
let code[6] = 32
let code[7] = 85
let code[8] = 128
let code[9] = 255
let iout[0] = $iout_1
let iout[1] = $iout_2
let iout[2] = $iout_4
let iout[3] = $iout_8
let iout[4] = $iout_12
let iout[5] = $iout_16
let iout[6] = $iout_32
let iout[7] = $iout_85
let iout[8] = $iout_128
let iout[9] = $iout_255
wrdata loop_dc.dat code iout
.endc
.end
