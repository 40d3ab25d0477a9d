Husmo start-up: supply ramp from a true zero state at code 128
* ==============================================================================
* startup.sp                  Supply ramp, output against its DC value
* ==============================================================================
.include cells/husmo.spice

.param ramp_us   = 1
.param tstart    = 1u
.param tsettle   = 60u
.param full      = 0
.param vout_bias = {vdd/2 + 0.1}
.param rbit      = 1k
.param tstop     = {tstart + ramp_us*1u + tsettle}
.param maxstep   = {min(ramp_us*1u/50, 200n)}

* supply ramp; full = 1 gives the DC run at full supply
vdd vdd 0 pwl(0 {full*vdd} {tstart} {full*vdd} {tstart + ramp_us*1u} {vdd})

* code 128, bits from logic on the same supply
bb7 b7s 0 v = v(vdd)
rb7 b7s b7 {rbit}
rb6 0   b6 {rbit}
rb5 0   b5 {rbit}
rb4 0   b4 {rbit}
rb3 0   b3 {rbit}
rb2 0   b2 {rbit}
rb1 0   b1 {rbit}
rb0 0   b0 {rbit}

* reference sink, an NMOS mirror fed by the bench's 20 uA
vrefm ref refs 0
iref  vdd rd 20u
xmr1  rd   rd 0 0 sg13_lv_nmos w=80u l=4u as=38.4p ad=38.4p ps=160.96u pd=160.96u
xmr2  refs rd 0 0 sg13_lv_nmos w=80u l=4u as=38.4p ad=38.4p ps=160.96u pd=160.96u

* next stage holding OUT, biased from the same supply
bout  outs 0 v = v(vdd)*{vout_bias/vdd}
rout  outs out 1k
cout  out  0 2p

xdut vdd 0 ref out b7 b6 b5 b4 b3 b2 b1 b0 husmo

* ramp run, started by the .control block after the DC run
.tran 10n {tstop} 0 {maxstep} uic

.control
set wr_singlescale
set wr_vecnames
save i(bout) i(vrefm) v(vdd)

* final value, DC run at full supply
alterparam full = 1
reset
op
let iout = -i(bout)
let iref = i(vrefm)
let code = 128
wrdata startup_dc.dat code iout iref

* ramp from zero, every node at zero
alterparam full = 0
reset
run
let iout = -i(bout)
let vdd  = v(vdd)
wrdata startup.dat iout vdd
.endc
.end
