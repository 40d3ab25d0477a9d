Two-pole loop gain and its DC row, written by ngspice wrdata
* ==============================================================================
* loop.sp                     Known loop gain in the loop bench's file layout
* ==============================================================================
* T = 1000 / ((1 + jf/1k) (1 + jf/5meg)), from two buffered RC sections

vin in 0 dc 0 ac 1
e1  a  0 in 0 1000
r1  a  b 1k
c1  b  0 {1/(2*3.14159265358979*1k*1k)}
e2  c  0 b  0 1
r2  c  d 1k
c2  d  0 {1/(2*3.14159265358979*1k*5meg)}

vcode code 0 128
rcode code 0 1meg

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 10g
let T = v(d)/v(in)
wrdata loop_c128.dat T
dc vcode 128 128 1
let code = v(code)
let iout = code/256*20e-6
wrdata loop_dc.dat code iout
.endc
.end
