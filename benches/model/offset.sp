Husmo model: extracted ladder with SUM forced off DUMP
* ==============================================================================
* offset.sp                   Ladder DC transfer at V_off and at zero
* ==============================================================================
* VG and DUMP come from the operating-point block run of the same command.
.include @HEADER@
.include @NETLIST@

.param vgc   = @VG@
.param vdmp  = @DUMP@
.param rgate = 1k
.func  bit(c, k) {floor((c + 0.5)/2**k) - 2*floor((c + 0.5)/2**(k + 1))}

* code and gate rail
vcode code 0 0
vvg   vgs  0 {vgc}
rvg   vgs  vg 1k

* switch gates at VG level, as the drivers give them
bs7 gs7s 0 v = {vgc}*bit(v(code), 7)
bs6 gs6s 0 v = {vgc}*bit(v(code), 6)
bs5 gs5s 0 v = {vgc}*bit(v(code), 5)
bs4 gs4s 0 v = {vgc}*bit(v(code), 4)
bs3 gs3s 0 v = {vgc}*bit(v(code), 3)
bs2 gs2s 0 v = {vgc}*bit(v(code), 2)
bs1 gs1s 0 v = {vgc}*bit(v(code), 1)
bs0 gs0s 0 v = {vgc}*bit(v(code), 0)
bd7 gd7s 0 v = {vgc}*(1 - bit(v(code), 7))
bd6 gd6s 0 v = {vgc}*(1 - bit(v(code), 6))
bd5 gd5s 0 v = {vgc}*(1 - bit(v(code), 5))
bd4 gd4s 0 v = {vgc}*(1 - bit(v(code), 4))
bd3 gd3s 0 v = {vgc}*(1 - bit(v(code), 3))
bd2 gd2s 0 v = {vgc}*(1 - bit(v(code), 2))
bd1 gd1s 0 v = {vgc}*(1 - bit(v(code), 1))
bd0 gd0s 0 v = {vgc}*(1 - bit(v(code), 0))
rs7 gs7s gs7 {rgate}
rs6 gs6s gs6 {rgate}
rs5 gs5s gs5 {rgate}
rs4 gs4s gs4 {rgate}
rs3 gs3s gs3 {rgate}
rs2 gs2s gs2 {rgate}
rs1 gs1s gs1 {rgate}
rs0 gs0s gs0 {rgate}
rd7 gd7s gd7 {rgate}
rd6 gd6s gd6 {rgate}
rd5 gd5s gd5 {rgate}
rd4 gd4s gd4 {rgate}
rd3 gd3s gd3 {rgate}
rd2 gd2s gd2 {rgate}
rd1 gd1s gd1 {rgate}
rd0 gd0s gd0 {rgate}

* SUM held V_off above DUMP
vsum  sum  0 {vdmp}
vdump dump 0 {vdmp}

* reference sink, 20 uA with 50 MOhm of mirror output
vrefm iref refs 0
iref  refs 0 20u
rref  refs 0 50meg

xdut iref sum dump vg gs7 gs6 gs5 gs4 gs3 gs2 gs1 gs0 gd7 gd6 gd5 gd4 gd3 gd2 gd1 gd0 0
+    husmo_ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code) i(vsum) i(vdump) v(iref)

* zero offset first, then the forced one
dc vcode 0 255 1
let code = v(code)
let isum = -i(vsum)
wrdata offset_zero.dat code isum
alter vsum dc = @SUM@
dc vcode 0 255 1
let code = v(code)
let isum = -i(vsum)
wrdata offset_forced.dat code isum
.endc
.end
