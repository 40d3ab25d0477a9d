Husmo dump reference: DUMP over a 0 to 20 uA ladder load
* ==============================================================================
* dumpref.sp                  DUMP and follower current over the dump load
* ==============================================================================

.param iload_max = 20u
.param ratio_mpc = {1/25}
.csparam iload_max = {iload_max}
.csparam ratio_mpc = {ratio_mpc}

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
* through DUMP in the DAC and is part of the follower's load.
xgb  vg dump ib_gb vdd 0 husmo_gatebias

* ladder at codes 0 to 255, stepped by DC sweep; the ladder is a current sink
* at DUMP, and a bench mirror would leak microamps at fast_hot with no input
vml  dump lo 0
iload lo 0 0
xwd  dump 0 cparasitic c=2p

.control
save v(dump) i(vml) i(vdr) i(vmdr)
dc iload 0 $&iload_max 0.5u

* follower current from the dump reference's own supply: every branch but
* the follower and its 1/25 copy carries I_DR
let idr     = i(vmdr)
let ifollow = (-i(vdr) - 3*idr)/(1 + ratio_mpc)
let iload   = i(vml)

let vdump_min_v    = vecmin(v(dump))
let vdump_max_v    = vecmax(v(dump))
let ifollow_min_ua = vecmin(ifollow)*1e6
let isup           = -i(vdr)
let idd_ua         = isup[length(iload) - 1]*1e6
let iload_end_ua   = iload[length(iload) - 1]*1e6
let idr_ua         = idr[0]*1e6

* a dead bias or a load that did not reach 20 uA gives failing figures
if iload_end_ua lt 19.5
  let vdump_min_v    = 0
  let ifollow_min_ua = -1
end
if idr_ua lt 0.05
  let vdump_min_v    = 0
  let ifollow_min_ua = -1
end

echo "vdump_min_v = $&vdump_min_v"
echo "vdump_max_v = $&vdump_max_v"
echo "ifollow_min_ua = $&ifollow_min_ua"
echo "idd_ua = $&idd_ua"
echo "iload_end_ua = $&iload_end_ua"
echo "idr_ua = $&idr_ua"
.endc

.end
