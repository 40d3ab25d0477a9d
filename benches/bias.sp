Husmo bias core: output currents, own supply current and start-up
* ==============================================================================
* bias.sp                     Bias core outputs and supply ramps
* ==============================================================================

.param tstart = 1u
.param tfast  = {tstart + 1u}
.param tslow  = {tstart + 1m}
.param tend   = 30u
.param ionmin = 0.1u
.csparam tstart = {tstart}
.csparam tslow  = {tslow}
.csparam tstopf = {tfast + tend}
.csparam tstops = {tslow + tend}
.csparam vsup   = {vdd}
.csparam ionmin = {ionmin}

* the core has its own supply so that idd excludes the consumers
vdd  vdd 0 dc {vdd} pwl(0 0 {tstart} 0 {tfast} {vdd})
vdl  vdl 0 dc {vdd} pwl(0 0 {tstart} 0 {tfast} {vdd})

* consumer pins: PMOS diodes like the OTA, gate-bias and dump-reference inputs
xl1  p1 p1 vdl vdl sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xl2  p2 p2 vdl vdl sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xl3  p3 p3 vdl vdl sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
vm1  p1 ib_ota 0
vm2  p2 ib_gb  0
vm3  p3 ib_dr  0
xc1  p1 vdl cparasitic c=20f
xc2  p2 vdl cparasitic c=20f
xc3  p3 vdl cparasitic c=20f

xdut ib_ota ib_gb ib_dr vdd 0 husmo_bias

.control
save i(vm1) i(vm2) i(vm3) i(vdd)

* ------------------------------------------------------------------------------
* DC currents at full supply
* ------------------------------------------------------------------------------
op
let iota      = i(vm1)
let ib_ota_ua = i(vm1)*1e6
let ib_gb_ua  = i(vm2)*1e6
let ib_dr_ua  = i(vm3)*1e6
let idd_ua    = -i(vdd)*1e6
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_gb_ua = $&ib_gb_ua"
echo "ib_dr_ua = $&ib_dr_ua"
echo "idd_ua = $&idd_ua"
let alive = iota gt ionmin
set alive = "$&alive"
set idc   = "$&iota"

* ------------------------------------------------------------------------------
* Supply ramps from a true zero state
* ------------------------------------------------------------------------------
* Start-up time is taken from the start of the ramp to the last moment that
* IB_OTA lies more than 10 % from its DC value, so an overshoot that passes
* 90 % on the way is not counted as started. A core that is dead at DC, or
* still outside the band at the end, reads 999.

* 1 us ramp
tran 5n $&tstopf 0 20n uic
let away  = abs(i(vm1) - $idc) gt 0.1*$idc
let tlast = vecmax(time*away)
let startup_us = (tlast - tstart)*1e6
if $alive = 0
  let startup_us = 999
end
if tlast ge 0.99*tstopf
  let startup_us = 999
end
echo "startup_us = $&startup_us"

* 1 ms ramp, counted from the end of the ramp (0 if settled before it)
alter @vdd[pwl] = [ 0 0 $&tstart 0 $&tslow $&vsup ]
alter @vdl[pwl] = [ 0 0 $&tstart 0 $&tslow $&vsup ]
tran 1u $&tstops 0 2u uic
let away  = abs(i(vm1) - $idc) gt 0.1*$idc
let tlast = vecmax(time*away)
let startup_slow_us = (tlast - tslow)*1e6
if startup_slow_us lt 0
  let startup_slow_us = 0
end
if $alive = 0
  let startup_slow_us = 999
end
if tlast ge 0.9999*tstops
  let startup_slow_us = 999
end
echo "startup_slow_us = $&startup_slow_us"
.endc

.end
