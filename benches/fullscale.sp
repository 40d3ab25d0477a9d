Husmo full scale: code 255 at the output voltage vout
* ==============================================================================
* fullscale.sp                Full-scale current against the reference
* ==============================================================================
.include cells/husmo.spice

.param vout = {vdd/2}
.param rbit = 1k

* supply and code 255
vdd vdd 0 {vdd}
vb  bs  0 {vdd}
rb7 bs b7 {rbit}
rb6 bs b6 {rbit}
rb5 bs b5 {rbit}
rb4 bs b4 {rbit}
rb3 bs b3 {rbit}
rb2 bs b2 {rbit}
rb1 bs b1 {rbit}
rb0 bs b0 {rbit}

* reference sink, 20 uA with 50 MOhm and 0.5 pF of mirror output
vrefm ref refs 0
iref  refs 0 20u
rref  refs 0 50meg
cref  refs 0 0.5p

* next stage holding OUT at vout, 100 Ohm so that the pin sits within 2 mV of it
vo    outs 0 {vout}
rout  outs out 100
cout  out  0 2p

xdut vdd 0 ref out b7 b6 b5 b4 b3 b2 b1 b0 husmo

.control
set wr_singlescale
set wr_vecnames
op
let iout   = -i(vo)
let iref   = i(vrefm)
let vout   = v(out)
let vdd    = v(vdd)
let viref  = v(ref)
let vc     = v(xdut.vc)
wrdata fullscale.dat iout iref vout vdd viref vc
.endc
.end
