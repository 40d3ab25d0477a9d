Husmo supply current at codes 0, 128 and 255
* ==============================================================================
* supply.sp                   Supply current in transient, three codes
* ==============================================================================
.include cells/husmo.spice

.param vout_bias = {vdd/2 + 0.1}
.param rbit      = 1k
.param edge      = 1n

* supply
vdd vdd 0 {vdd}

* code 255 until 10 us, 128 until 20 us, then 0. The run starts at code 255,
* because at code 0 the OTA loop is open and the operating point from zero
* falls back to source stepping and a transient run.
vb7 b7s 0 pwl(0 {vdd} 20u {vdd} {20u+edge} 0)
vb6 b6s 0 pwl(0 {vdd} 10u {vdd} {10u+edge} 0)
rb7 b7s b7 {rbit}
rb6 b6s b6 {rbit}
rb5 b6s b5 {rbit}
rb4 b6s b4 {rbit}
rb3 b6s b3 {rbit}
rb2 b6s b2 {rbit}
rb1 b6s b1 {rbit}
rb0 b6s b0 {rbit}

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
save i(vdd) i(vout)
tran 5n 30u 0 20n
let idd  = -i(vdd)
let iout = -i(vout)
wrdata supply.dat idd iout
.endc
.end
