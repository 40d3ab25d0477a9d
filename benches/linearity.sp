Husmo linearity: all 256 codes in one DC sweep
* ==============================================================================
* linearity.sp                Whole-circuit DC transfer at one corner
* ==============================================================================
.include cells/husmo.spice

.param vout_bias = {vdd/2 + 0.1}
.param rbit      = 1k
.func  bit(c, k) {floor((c + 0.5)/2**k) - 2*floor((c + 0.5)/2**(k + 1))}

* supply and code
vdd   vdd  0 {vdd}
vcode code 0 0

* bits through the register's output resistance
bb7 b7s 0 v = {vdd}*bit(v(code), 7)
bb6 b6s 0 v = {vdd}*bit(v(code), 6)
bb5 b5s 0 v = {vdd}*bit(v(code), 5)
bb4 b4s 0 v = {vdd}*bit(v(code), 4)
bb3 b3s 0 v = {vdd}*bit(v(code), 3)
bb2 b2s 0 v = {vdd}*bit(v(code), 2)
bb1 b1s 0 v = {vdd}*bit(v(code), 1)
bb0 b0s 0 v = {vdd}*bit(v(code), 0)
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

xdut vdd 0 ref out b7 b6 b5 b4 b3 b2 b1 b0 husmo

.control
set wr_singlescale
set wr_vecnames
save v(code) i(vout) i(vrefm) i(vdd) v(xdut.vc) v(xdut.sum) v(xdut.dump) v(ref) v(vdd)
* Swept from code 255 down. At code 0 MC carries no current, VC rails and
* SUM floats, and an operating point found from zero there falls back to
* ngspice's transient run at slow_cold, where code 255 needs only dynamic gmin
* stepping.
dc vcode 255 0 -1
let code  = v(code)
let iout  = -i(vout)
let iref  = i(vrefm)
let vc    = v(xdut.vc)
let vsum  = v(xdut.sum)
let vdump = v(xdut.dump)
let viref = v(ref)
let vdd   = v(vdd)
wrdata linearity.dat code iout vc vsum vdump viref vdd iref
.endc
.end
