Husmo step: full-scale code steps 0 to 255 and back into the 2 pF node
* ==============================================================================
* step.sp                     Large code steps, both directions
* ==============================================================================
.include cells/husmo.spice

* At -40 C the operating point at code 255 fails plain Newton, and ngspice's
* transient fallback can stop on an unsettled point. Gmin stepping in steps
* of a factor of 100 finds it.
.option gminfactor=100

.param vout_bias = {vdd/2 + 0.1}
.param rbit      = 1k
.param edge      = 1n
.param tup       = 1u
.param tdown     = 3u
.param tagain    = 5u
.param cfrom     = 0
.param cto       = 255
.func  bit(c, k) {floor((c + 0.5)/2**k) - 2*floor((c + 0.5)/2**(k + 1))}
.func  lvl(c, k) {vdd*bit(c, k)}

* supply
vdd vdd 0 {vdd}

* bits: cfrom, cto at tup, cfrom again at tdown, cto again at tagain; the
* .control block repeats these times and the post arguments name them
vb7 b7s 0 pwl(0 {lvl(cfrom,7)} {tup} {lvl(cfrom,7)} {tup+edge} {lvl(cto,7)} {tdown} {lvl(cto,7)} {tdown+edge} {lvl(cfrom,7)} {tagain} {lvl(cfrom,7)} {tagain+edge} {lvl(cto,7)})
vb6 b6s 0 pwl(0 {lvl(cfrom,6)} {tup} {lvl(cfrom,6)} {tup+edge} {lvl(cto,6)} {tdown} {lvl(cto,6)} {tdown+edge} {lvl(cfrom,6)} {tagain} {lvl(cfrom,6)} {tagain+edge} {lvl(cto,6)})
vb5 b5s 0 pwl(0 {lvl(cfrom,5)} {tup} {lvl(cfrom,5)} {tup+edge} {lvl(cto,5)} {tdown} {lvl(cto,5)} {tdown+edge} {lvl(cfrom,5)} {tagain} {lvl(cfrom,5)} {tagain+edge} {lvl(cto,5)})
vb4 b4s 0 pwl(0 {lvl(cfrom,4)} {tup} {lvl(cfrom,4)} {tup+edge} {lvl(cto,4)} {tdown} {lvl(cto,4)} {tdown+edge} {lvl(cfrom,4)} {tagain} {lvl(cfrom,4)} {tagain+edge} {lvl(cto,4)})
vb3 b3s 0 pwl(0 {lvl(cfrom,3)} {tup} {lvl(cfrom,3)} {tup+edge} {lvl(cto,3)} {tdown} {lvl(cto,3)} {tdown+edge} {lvl(cfrom,3)} {tagain} {lvl(cfrom,3)} {tagain+edge} {lvl(cto,3)})
vb2 b2s 0 pwl(0 {lvl(cfrom,2)} {tup} {lvl(cfrom,2)} {tup+edge} {lvl(cto,2)} {tdown} {lvl(cto,2)} {tdown+edge} {lvl(cfrom,2)} {tagain} {lvl(cfrom,2)} {tagain+edge} {lvl(cto,2)})
vb1 b1s 0 pwl(0 {lvl(cfrom,1)} {tup} {lvl(cfrom,1)} {tup+edge} {lvl(cto,1)} {tdown} {lvl(cto,1)} {tdown+edge} {lvl(cfrom,1)} {tagain} {lvl(cfrom,1)} {tagain+edge} {lvl(cto,1)})
vb0 b0s 0 pwl(0 {lvl(cfrom,0)} {tup} {lvl(cfrom,0)} {tup+edge} {lvl(cto,0)} {tdown} {lvl(cto,0)} {tdown+edge} {lvl(cfrom,0)} {tagain} {lvl(cfrom,0)} {tagain+edge} {lvl(cto,0)})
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
save i(vout) i(vrefm) v(ref) v(xdut.vc) v(xdut.gs7) v(xdut.gd7)

* final values, DC runs of this deck at each code
alterparam cfrom = 255
reset
op
let iout255 = -i(vout)
let iref255 = i(vrefm)
alterparam cfrom = 0
reset
op
let iout0 = -i(vout)
let iref0 = i(vrefm)

* 0 to 255, back to 0, and to 255 again
tran 2n 8u 0 5n
let iout  = -i(vout)
let viref = v(ref)
let vc    = v(xdut.vc)
let gs7   = v(xdut.gs7)
let gd7   = v(xdut.gd7)
wrdata step.dat iout viref vc gs7 gd7

* DC finals as a two-row table
setplot new
let point = vector(2)
setscale point
let code = vector(2)
let iout = vector(2)
let iref = vector(2)
let code[0] = 0
let code[1] = 255
let iout[0] = op2.iout0
let iout[1] = op1.iout255
let iref[0] = op2.iref0
let iref[1] = op1.iref255
wrdata step_dc.dat code iout iref
.endc
.end
