Husmo gate bias: VG, ladder drain-end inversion, rail resistance and recovery
* ==============================================================================
* gatebias.sp                 VG rail with a one-unit ladder stand-in
* ==============================================================================

.param tstep = 1u
.param tstop = 3u
.param nstep = 107
.param tedge = 5n
.param rsrc  = 1k
.csparam tstop = {tstop}

* the gate-bias block has its own supply, so that idd is that block alone
vdd  vdd  0 {vdd}
vdg  vdg  0 {vdd}

xbias ib_ota ib_gb ib_dr vdd 0 husmo_bias
xdr   dump ib_dr vdd 0 husmo_dumpref
xdut  vg dump ib_gb vdg 0 husmo_gatebias

* OTA bias input on its consumer diode
xl1  p1 p1 vdd vdd sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
vm1  p1 ib_ota 0

* ------------------------------------------------------------------------------
* Ladder stand-in at code 0
* ------------------------------------------------------------------------------
* one unit, drain DUMP, source IREF, drawn by the 20 uA reference with 10 MOhm
* of source resistance. A bench NMOS mirror is not used: at 27 C it loses 7 %
* of its current at the 0.1 V that IREF sits at.
xlu  dump vg iref 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
vmi  iref refs 0
iref refs 0 20u
rref refs 0 10meg
xwi  iref 0 cparasitic c=0.5p

* I_Dsat probes: copies of the unit with VG and IREF's potential, drains at
* VDD - 0.1 V (the definition) and 0.1 V above DUMP (just past pinch-off);
* the buffers only copy potentials and load nothing
esrc srcs 0 iref 0 1
vfar dfar 0 {vdd - 0.1}
enear dnear 0 dump 0 1
vnear dnear2 dnear 0.1
xcf  dfar   vg srcs 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xcn  dnear2 vg srcs 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u

* ------------------------------------------------------------------------------
* Driver load on VG
* ------------------------------------------------------------------------------
* Gate loads sit on a copy of DUMP, so their channel charge does not reach
* the dump node and the step shows the rail alone.
edc  dcopy 0 dump 0 1

* gates held on VG (fixed gates and on switches): 20 units
xgl  dcopy vg dcopy 0 sg13_lv_nmos w=300u l=3u ng=20 as=87p ad=87p ps=311.6u pd=311.6u

* a driver leg like the drivers' GS leg switches nstep unit gates onto VG;
* at VG 0.45 V a unit gate takes about 0.047 pC, so 107 units draw 5 pC at tt
vin  vin 0 pulse(0 {vdd} {tstep} {tedge} {tedge} 1 2)
rin  vin bx {rsrc}
xinp bb bx vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xinn bb bx 0   0   sg13_lv_nmos w=2u l=0.13u as=0.96p ad=0.96p ps=4.96u pd=4.96u
vmq  vg vgq 0
xswp gsw bb vgq vgq sg13_lv_pmos w=150u l=0.5u ng=10 as=43.5p ad=43.5p ps=155.8u pd=155.8u
xswn gsw bb 0   0   sg13_lv_nmos w=20u l=0.5u ng=4 as=5.8p ad=5.8p ps=22.32u pd=22.32u
xsw  dcopy gsw dcopy 0 sg13_lv_nmos w={15u*nstep} l=3u ng={nstep}
+    as={4.35p*nstep} ad={4.35p*nstep} ps={15.58u*nstep} pd={15.58u*nstep}

* AC current into VG for the rail's output resistance
iac  0 vg dc 0 ac 1

.control
save v(vg) v(dump) v(iref) i(vmi) i(vfar) i(vnear) i(vdg) i(vmq)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let vg_v      = v(vg)
let vdump_v   = v(dump)
let viref_mv  = v(iref)*1e3
let iunit     = i(vmi)
let idsat_ratio      = iunit/(-i(vfar))
let idsat_ratio_near = iunit/(-i(vnear))
let idd_ua    = -i(vdg)*1e6
let alive     = (vg_v gt 0.2) and (vdump_v gt 0.05) and (viref_mv gt 20)
set alive     = "$&alive"
set vg0       = "$&vg_v"

if $alive = 0
  let idsat_ratio      = 0
  let idsat_ratio_near = 0
end
echo "vg_v = $&vg_v"
echo "vdump_v = $&vdump_v"
echo "viref_mv = $&viref_mv"
echo "idsat_ratio = $&idsat_ratio"
echo "idsat_ratio_near = $&idsat_ratio_near"
echo "idd_ua = $&idd_ua"

* ------------------------------------------------------------------------------
* Rail output resistance at 1 kHz
* ------------------------------------------------------------------------------
ac lin 1 1k 1k
let rout_ohm = abs(v(vg))
if $alive = 0
  let rout_ohm = 1e9
end
echo "rout_ohm = $&rout_ohm"

* ------------------------------------------------------------------------------
* Charge step: recovery time constant, droop and ringing
* ------------------------------------------------------------------------------
tran 0.5n $&tstop 0 2n
let dev     = $vg0 - v(vg)
let dvmax   = vecmax(dev)
let tpk     = vecmax(time*(dev ge dvmax))
let after   = time gt tpk
let inside  = dev le dvmax/exp(1)
let both    = after*inside
let t37     = vecmin(time*both + 10*(1 - both))
let tau_us  = (t37 - tpk)*1e6
let droop_mv = dvmax*1e3
let rise    = -dev*after
let overshoot_pct = vecmax(rise)/dvmax*100
if overshoot_pct le 0
  let overshoot_pct = 0
end
let qstep_pc = integ(i(vmq))
let qstep_pc = qstep_pc[length(qstep_pc) - 1]*1e12
let viref_min_mv = vecmin(v(iref))*1e3
if $alive = 0
  let tau_us = 999
end
if t37 ge 9
  let tau_us = 999
end
* a step that moved less than 2 pC did not test the rail
if qstep_pc lt 2
  let tau_us        = 999
  let overshoot_pct = 999
end
echo "tau_us = $&tau_us"
echo "droop_mv = $&droop_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "qstep_pc = $&qstep_pc"
echo "viref_min_mv = $&viref_min_mv"
.endc

.end
