Husmo dump reference: DUMP, output resistance and loop gain over a 0 to 25 uA ladder load
* ==============================================================================
* dumpref.sp                  DUMP over the dump load, output resistance, loop
* ==============================================================================
* The DC rows and the output resistance come from the cell itself (xdut).
* The loop gain comes from a second copy (xcut) with the shunt gate brought
* out. Every path by which DUMP steers the shunt (the follower, xcc, the lead
* network and the follower's Cgs through G) runs through X to the gate of
* xsh, and xsh is the only device that sources the dump share, so a break
* there sees the whole loop once. The gate is loaded by Cgs and by Cgd to DUMP, so both a voltage and a
* current are injected there. The deck writes dumpref_l<load>.dat
* (frequency, complex Tv and Ti) and dumpref_dc.dat (load, DUMP, load
* current), and husmo.post combines them as Middlebrook's loop gain.

* At -40 C the operating point of some loads fails plain Newton, and
* ngspice's transient fallback can stop on a false point. Gmin stepping in
* steps of a factor of 100 finds each of them.
.option gminfactor=100

.param iload_max   = 25u
.param iload_code0 = 20u
.csparam iload_max   = {iload_max}
.csparam iload_code0 = {iload_code0}

* ------------------------------------------------------------------------------
* Dump reference with the shunt gate brought out
* ------------------------------------------------------------------------------
* Device for device a copy of cells/husmo_dumpref.spice, except that xsh has
* its gate on XG; tests/test_post_dumpref.py compares the two.
.subckt husmo_dumpref_cut DUMP IBIAS VDD VSS X XG
xpi  IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpd  G     IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpk  KB    IBIAS VDD VDD sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpb  X     IBIAS VDD VDD sg13_lv_pmos w=20u l=3u ng=5 as=5.8p ad=5.8p ps=22.9u pd=22.9u
xmd0 G  G G1 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd1 G1 G G2 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd2 G2 G G3 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd3 G3 G G4 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd4 G4 G G5 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd5 G5 G G6 VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmd6 G6 G VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xcg  G   VSS  cap_cmim w=37u l=37u
xmf  X   G DUMP VSS sg13_lv_nmos w=140u l=1u ng=14 as=40.6p ad=40.6p ps=148.12u pd=148.12u
xpu1 X   VSS PU1 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu2 PU1 VSS PU2 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu3 PU2 VSS PU3 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu4 PU3 VSS PU4 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu5 PU4 VSS PU5 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu6 PU5 VSS PU6 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu7 PU6 VSS PU7 VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xpu8 PU7 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.26u pd=1.26u
xsh  DUMP XG VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3 as=3.48p ad=3.48p ps=13.74u pd=13.74u
xcc  X   DUMP cap_cmim w=22u l=22u
xrz  X   XZ   VDD rppd w=0.5u l=144u
xcz  XZ  DUMP cap_cmim w=52u l=52u
xkb0 KB   KB KM  VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xkb1 KM   KB VSS VSS sg13_lv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmk0 DUMP KB KS  VSS sg13_lv_nmos w=22u l=2u ng=11 as=6.38p ad=6.38p ps=28.38u pd=28.38u
xmk1 KS   KB VSS VSS sg13_lv_nmos w=22u l=2u ng=11 as=6.38p ad=6.38p ps=28.38u pd=28.38u
.ends husmo_dumpref_cut

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------
* separate supplies, so that idd is the dump reference alone
vdd  vdd  0 {vdd}
vdr  vdr  0 {vdd}

xbias ib_ota ib_gb ib_dr_b vdd 0 husmo_bias
xdut  dump ib_dr vdr 0 husmo_dumpref
vmdr  ib_dr ib_dr_b 0

* OTA bias output on a consumer diode
xl1  p1 p1 vdd vdd sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
vm1  p1 ib_ota 0

* The gate-bias replica's source sits on DUMP, so its current returns
* through DUMP in the DAC and the stage must sink it at code 255.
xgb  vg dump ib_gb vdd 0 husmo_gatebias

* ladder at codes 0 to 255 and beyond, stepped by DC sweep; the ladder is a
* current sink at DUMP, and a bench mirror would leak microamps at fast_hot
* with no input
vml  dump lo 0
iload lo 0 0
xwd  dump 0 cparasitic c=2p

* output resistance probe
iout 0 dump dc 0 ac 0

* ------------------------------------------------------------------------------
* Loop cut
* ------------------------------------------------------------------------------
* Its own bias core, gate-bias block and load, so that the cut copy sits at
* the same point as the block under test.
xbiasc ibc_ota ibc_gb ibc_dr vdd 0 husmo_bias
xcut   dumpc ibc_dr vdd 0 xr xg husmo_dumpref_cut
xl2    p2 p2 vdd vdd sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
vm2    p2 ibc_ota 0
xgbc   vgc dumpc ibc_gb vdd 0 husmo_gatebias
vmlc   dumpc loc 0
iloadc loc 0 0
xwdc   dumpc 0 cparasitic c=2p

* In the DAC the ladder's dump side and the OTA input put 2.75 pF on DUMP at
* code 255 and 6.75 pF at code 0 (tt, 100 MHz). cldc tops up xwdc to that,
* 0.2 pF per microampere of load, and stays at the code-0 value above 20 uA.
cldc   dumpc 0 0.75p

* injection: vret senses the current into X, vinj drives the shunt gate
vret xj xr 0
vinj xg xj dc 0 ac 0
iinj 0 xj dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* DC sweep
* ------------------------------------------------------------------------------
save v(dump) i(vml) i(vdr) i(vmdr)
dc iload 0 $&iload_max 0.5u

* Shunt current from the block's own supply: every other branch from VDD
* is a mirror of I_DR (IBIAS diode, gate feed, keep-alive reference and
* the 4 I_DR follower feed).
let idr     = i(vmdr)
let ishunt  = -i(vdr) - 8*idr
let iload   = i(vml)
let isup    = -i(vdr)
let last    = length(iload) - 1
let code0   = floor(iload_code0/0.5u + 0.5)

let vdump_min_v    = vecmin(v(dump))
let vdump_max_v    = vecmax(v(dump))
let vdump_span_mv  = (vdump_max_v - vdump_min_v)*1e3
let ifollow_min_ua = vecmin(ishunt)*1e6
let idd_ua         = isup[code0]*1e6
let iload_code0_ua = iload[code0]*1e6
let iload_end_ua   = iload[last]*1e6
let idr_ua         = idr[0]*1e6

* a dead bias or a load that did not reach its end gives failing figures
set dead = 0
if iload_end_ua lt 24.5
  set dead = 1
end
if idr_ua lt 0.05
  set dead = 1
end
if $dead eq 1
  let vdump_min_v    = 0
  let vdump_span_mv  = 1000
  let ifollow_min_ua = -1
end

echo "vdump_min_v = $&vdump_min_v"
echo "vdump_max_v = $&vdump_max_v"
echo "vdump_span_mv = $&vdump_span_mv"
echo "ifollow_min_ua = $&ifollow_min_ua"
echo "idd_ua = $&idd_ua"
echo "iload_code0_ua = $&iload_code0_ua"
echo "iload_end_ua = $&iload_end_ua"
echo "idr_ua = $&idr_ua"
destroy all

* ------------------------------------------------------------------------------
* Output resistance
* ------------------------------------------------------------------------------
* Real part of DUMP's impedance at 10 Hz, at every 1 uA of load. An .ac
* linearises the operating point exactly, where a DC derivative would read
* the solver's 20 uV tolerance as resistance.
save v(dump)
alter @iout[acmag] = 1
set rout_min = 1e9
set rout_at = -1
let step = 0
while step le 25
  let load = step*1e-6
  alter @iload[dc] = $&load
  ac lin 1 10 10
  let rout = real(v(dump))
  if rout lt $rout_min
    set rout_min = "$&rout"
    set rout_at = "$&step"
  end
  destroy all
  let step = step + 1
end
alter @iout[acmag] = 0
alter @iload[dc] = 0

* no load point measured, or a dead bias, gives a failing figure
if $rout_at lt 0
  set rout_min = -1
end
if $dead eq 1
  set rout_min = -1
end
echo "rout_min_ohm = $rout_min"
echo "rout_min_load_ua = $rout_at"

* ------------------------------------------------------------------------------
* Loop gain at five loads
* ------------------------------------------------------------------------------
save v(xj) v(xg) i(vret) i(vinj) v(dumpc) i(vmlc)
foreach load 0 1 5 20 25
  alter @iloadc[dc] = {$load*1e-6}
  let cladder = 0.75e-12 + 0.2e-12*$load
  if $load gt 20
    let cladder = 4.75e-12
  end
  alter cldc = $&cladder
  op
  let vdc = v(dumpc)
  let idc = i(vmlc)
  set vdc_$load = "$&vdc"
  set idc_$load = "$&idc"

  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 1g
  let tv = -v(xj)/v(xg)
  set vplot = "$curplot"

  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1g
  let ti = i(vret)/(-i(vinj))
  let tv = {$vplot}.tv
  wrdata dumpref_l{$load}.dat tv ti
  destroy all
end

* operating point of each load, as a table
setplot new
let point = vector(5)
setscale point
let load_ua = vector(5)
let vdump = vector(5)
let iload_a = vector(5)
let load_ua[0] = 0
let load_ua[1] = 1
let load_ua[2] = 5
let load_ua[3] = 20
let load_ua[4] = 25
let vdump[0] = $vdc_0
let vdump[1] = $vdc_1
let vdump[2] = $vdc_5
let vdump[3] = $vdc_20
let vdump[4] = $vdc_25
let iload_a[0] = $idc_0
let iload_a[1] = $idc_1
let iload_a[2] = $idc_5
let iload_a[3] = $idc_20
let iload_a[4] = $idc_25
wrdata dumpref_dc.dat load_ua vdump iload_a
.endc

.end
