Husmo settling: midscale carry 127 to 128 and back into the 2 pF node
* ==============================================================================
* settling.sp                 Midscale carry step, both directions
* ==============================================================================
.include cells/husmo.spice

.param vout_bias = {vdd/2 + 0.1}
.param rbit      = 1k
.param edge      = 1n
.param tup       = 1u
.param tdown     = 3u
.param cfrom     = 127
.param cto       = 128
.func  bit(c, k) {floor((c + 0.5)/2**k) - 2*floor((c + 0.5)/2**(k + 1))}
.func  lvl(c, k) {vdd*bit(c, k)}

* supply
vdd vdd 0 {vdd}

* bits: cfrom, cto at tup, cfrom again at tdown; the .control block repeats
* these times
vb7 b7s 0 pwl(0 {lvl(cfrom,7)} {tup} {lvl(cfrom,7)} {tup+edge} {lvl(cto,7)} {tdown} {lvl(cto,7)} {tdown+edge} {lvl(cfrom,7)})
vb6 b6s 0 pwl(0 {lvl(cfrom,6)} {tup} {lvl(cfrom,6)} {tup+edge} {lvl(cto,6)} {tdown} {lvl(cto,6)} {tdown+edge} {lvl(cfrom,6)})
vb5 b5s 0 pwl(0 {lvl(cfrom,5)} {tup} {lvl(cfrom,5)} {tup+edge} {lvl(cto,5)} {tdown} {lvl(cto,5)} {tdown+edge} {lvl(cfrom,5)})
vb4 b4s 0 pwl(0 {lvl(cfrom,4)} {tup} {lvl(cfrom,4)} {tup+edge} {lvl(cto,4)} {tdown} {lvl(cto,4)} {tdown+edge} {lvl(cfrom,4)})
vb3 b3s 0 pwl(0 {lvl(cfrom,3)} {tup} {lvl(cfrom,3)} {tup+edge} {lvl(cto,3)} {tdown} {lvl(cto,3)} {tdown+edge} {lvl(cfrom,3)})
vb2 b2s 0 pwl(0 {lvl(cfrom,2)} {tup} {lvl(cfrom,2)} {tup+edge} {lvl(cto,2)} {tdown} {lvl(cto,2)} {tdown+edge} {lvl(cfrom,2)})
vb1 b1s 0 pwl(0 {lvl(cfrom,1)} {tup} {lvl(cfrom,1)} {tup+edge} {lvl(cto,1)} {tdown} {lvl(cto,1)} {tdown+edge} {lvl(cfrom,1)})
vb0 b0s 0 pwl(0 {lvl(cfrom,0)} {tup} {lvl(cfrom,0)} {tup+edge} {lvl(cto,0)} {tdown} {lvl(cto,0)} {tdown+edge} {lvl(cfrom,0)})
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
save i(vout) i(vrefm) v(ref) v(xdut.vg) v(xdut.gs7) v(xdut.gd7)

* final values, DC runs of this deck at each code
alterparam cfrom = 128
reset
op
let iout128 = -i(vout)
let iref128 = i(vrefm)
alterparam cfrom = 127
reset
op
let iout127 = -i(vout)
let iref127 = i(vrefm)

* carry both ways
tran 2n 5u 0 5n
let iout  = -i(vout)
let viref = v(ref)
let vg    = v(xdut.vg)
let gs7   = v(xdut.gs7)
let gd7   = v(xdut.gd7)
wrdata settling.dat iout viref vg gs7 gd7

* DC finals as a two-row table
setplot new
let point = vector(2)
setscale point
let code = vector(2)
let iout = vector(2)
let code[0] = 127
let code[1] = 128
let iout[0] = op2.iout127
let iout[1] = op1.iout128
let iref = vector(2)
let iref[0] = op2.iref127
let iref[1] = op1.iref128
wrdata settling_dc.dat code iout iref
.endc
.end
