Two-pole loop through a loaded break, injection ratios written by ngspice wrdata
* ==============================================================================
* loop.sp                     Known loop gain in the loop bench's file layout
* ==============================================================================
* An inverting 1000 with a 1 kHz pole drives the break through 1 kOhm, and the
* gate side of the break is 31.8 pF, so the loop gain is
* T = 1000 / ((1 + jf/1k) (1 + jf/5meg)), where the amplifier's own gain has
* one pole only.

e1  a   0 vc 0 -1000
r1  a   b 1k
c1  b   0 {1/(2*3.14159265358979*1k*1k)}
e2  c   0 b  0 1
ro  c   vco 1k
cl  vc  0 {1/(2*3.14159265358979*1k*5meg)}

* injection as in benches/loop.sp
vota vj vco 0
vinj vc vj dc 0 ac 1
iinj 0 vj dc 0 ac 0

vcode code 0 128
rcode code 0 1meg

.control
set wr_singlescale
set wr_vecnames
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 1 10g
let tv = -v(vj)/v(vc)
wrdata loop_c128_tv.dat tv
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 10g
let ti = i(vota)/(-i(vinj))
wrdata loop_c128_ti.dat ti
dc vcode 128 128 1
let code = v(code)
let iout = code/256*20e-6
wrdata loop_dc.dat code iout
.endc
.end
