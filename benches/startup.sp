Husmo start-up: supply ramp from a true zero state at code 128
* ==============================================================================
* startup.sp                  Supply ramp, output against its DC value
* ==============================================================================
.include cells/husmo.spice

* At -40 C the DC run at full supply fails plain Newton, and ngspice's
* transient fallback can stop on an unsettled point. Gmin stepping in steps
* of a factor of 100 finds it.
.option gminfactor=100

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

* Reference sink, 20 uA with 50 MOhm and 0.5 pF of mirror output, as in the
* DC benches. A reference on the same supply comes up with it, so its current
* scales with VDD during the ramp. Its current also falls to zero as IREF
* reaches ground, like a mirror output whose knee lies well under the 50 mV at
* which IREF is judged, so that a DAC that has not started yet cannot pull
* IREF hundreds of volts negative. At the DC point (IREF near 90 mV) it sinks
* 20 uA within 1e-5.
vrefm ref refs 0
biref refs 0 i = 20u*v(vdd)/{vdd}*tanh(v(refs)/10m)
rref  refs 0 50meg
cref  refs 0 0.5p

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
save i(bout) i(vrefm) v(vdd) v(ref)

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
let viref = v(ref)
wrdata startup.dat iout vdd viref
.endc
.end
