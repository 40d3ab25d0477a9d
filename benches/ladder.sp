Husmo ladder alone: DNL with SUM and DUMP held equal
* ==============================================================================
* ladder.sp                   Ladder DC transfer, all 256 codes
* ==============================================================================
* VG and the dump potential are those of the gate-bias and dump-reference
* blocks at each corner (gatebias bench, schematic, `signoff sim` at tt,
* slow_cold and fast_hot), picked by the corner's supply.
.param vgc   = {vdd < 1.14 ? 0.501 : (vdd > 1.26 ? 0.404 : 0.451)}
.param vdmp  = {vdd < 1.14 ? 0.213 : (vdd > 1.26 ? 0.270 : 0.231)}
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

* SUM and DUMP held at the dump potential
vsum  sum  0 {vdmp}
vdump dump 0 {vdmp}

* reference sink, 20 uA with 50 MOhm of mirror output
vrefm iref refs 0
iref  refs 0 20u
rref  refs 0 50meg

xdut iref sum dump vg gs7 gs6 gs5 gs4 gs3 gs2 gs1 gs0 gd7 gd6 gd5 gd4 gd3 gd2 gd1 gd0 0
+    husmo_ladder

.control
save v(code) i(vsum) i(vdump) v(iref)
dc vcode 0 255 1
let code  = v(code)
let isum  = -i(vsum)
let idump = -i(vdump)
let lsb   = (isum[255] - isum[0])/255
let steps = isum[1,255] - isum[0,254]
let dnl   = steps/lsb - 1
let inl   = (isum - isum[0])/lsb - code
let dnl_abs_max_lsb = vecmax(abs(dnl))
let inl_abs_max_lsb = vecmax(abs(inl))
let total_ua     = 1e6*vecmin(isum + idump)
let fullscale_ua = 1e6*isum[255]
let iref_min_mv  = 1e3*vecmin(v(iref))

* a ladder that does not divide the reference gives no figure
if lsb < 0.5*20u/256
  let dnl_abs_max_lsb = 99
  let inl_abs_max_lsb = 99
end
echo "dnl_abs_max_lsb = $&dnl_abs_max_lsb"
echo "inl_abs_max_lsb = $&inl_abs_max_lsb"
echo "fullscale_ua = $&fullscale_ua"
echo "total_ua = $&total_ua"
echo "iref_min_mv = $&iref_min_mv"
set wr_singlescale
set wr_vecnames
wrdata ladder.dat code isum idump
.endc
.end
