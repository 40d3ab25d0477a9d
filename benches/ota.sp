Husmo OTA: open-loop gain over the output range, UGF and supply current
* ==============================================================================
* ota.sp                      OTA block bench, MC gate as load
* ==============================================================================
* IBIAS comes from husmo_bias, as in the circuit. The main figures are the
* worst over the two ends of the DUMP range:
*   gain_db           lowest 1 Hz gain with the output held anywhere from
*                     0.1 V to VDD - 0.3 V (50 mV grid)
*   vout_min_v        lowest output of the contiguous range around 0.4 V in
*   vout_max_v        which the gain stays at 70 dB or more (the gain budget);
*                     the grid is 50 mV up to 0.4 V and near VDD - 0.3 V
*   vout_top_margin_mv  vout_max_v - (VDD - 0.3 V)
*   idd_ua            supply current, IBIAS diode included
*   ugf_mhz           first unity-gain crossing at output 0.4 V, lower DUMP
*                     level
*   vos_sys_uv        input offset of the nominal circuit at that point
*   bias_settle_us    time after IBIAS steps from 0 to 1 uA (ideal, 10 ns
*                     edge) at which bias_sink, bias_out and bias_casc last
*                     lie outside 1 % of their DC values, the worst of the
*                     three; INN is held at its operating value meanwhile
*   mirror_settle_us  the same for node mirror
* The stress figures (gain_stress_db, vout_stress_min_v, idd_stress_ua) repeat
* the sweep with an ideal IBIAS of 0.6 and 1.6 uA, the spread that the bias
* can show over corners, at every corner.
* The output is held at each level by an ideal servo on INN whose pole is near
* 1e-10 Hz, so the loop is open at every analysed frequency. A point where the
* servo does not reach its level within 2 mV counts as zero gain.

.param ibias = 0
.param rsel  = 1
.param cmsel = 0

* supplies, separate so that idd is the OTA's alone
vdd  vdd  0 {vdd}
vdb  vdb  0 {vdd}

* bias: husmo_bias, with its other outputs on consumer diodes, or an ideal
* sink with an NMOS drain's output resistance (rsel opens the real one)
xbias ib_ota ib_gb ib_dr vdb 0 husmo_bias
xl1  ib_gb ib_gb vdb vdb sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xl2  ib_dr ib_dr vdb vdb sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u
rsel ib_ota ibias {rsel}
ib   ibias 0 {ibias}
rib  ibias 0 50meg
cib  ibias 0 0.2p

* DUMP, 0.16 to 0.22 V at -40 C rising to 0.25 to 0.32 V at 125 C, through the
* output resistance of the dump follower
bcm  cm 0 v = {0.16 + 0.06*cmsel} + {(0.09 + 0.01*cmsel)/165}*(temper + 40)
vinp cm inps dc 0 ac 1
rinp inps inp 3k

* servo: INN follows OUT - target through a very slow integrator
vtgt tgt 0 0.4
esrv serr 0 out tgt 1
rsrv serr slow 1g
csrv slow 0 1

* INN pinned at its operating value, and an IBIAS step, for the settling run
* only; both stay idle in every other analysis
.param rpin   = 1e15
.param vpin   = 0
.param ibstep = 0
rpin slow pin {rpin}
vpin pin  0   {vpin}
ibon ibias 0 pwl(0 0 0.1u 0 0.11u {ibstep})
einn inn cm slow 0 1

xdut inp inn out sum ibias vdd 0 husmo_ota

* load: MC with CFF; SUM carries a midscale code current, the ladder's drain
* conductance, the switch drains and the OTA input it sees in the loop
xmc  drn sum out 0 husmo_cascode
vdrn drns 0 0.85
rdrn drns drn 1k
cdrn drn 0 2p
isum sum 0 10u
gsum sum cm sum cm 25u
csum sum 0 2.7p

.control
set broken = 0

* supply level for the output grid
op
let vddv = v(vdd)
set vdd_level = "$&vddv"
let vtop = vddv - 0.3
set vtop_req = "$&vtop"
let vend = vddv - 0.1
set vtop_grid = "$&vend"
destroy all

* mode 0 is husmo_bias, 1 and 2 the ideal 0.6 and 1.6 uA
foreach mode 0 1 2
  if $mode = 0
    set worst_gain = 1000
    set idd_max = 0
    set vmin_worst = 0
    set vmax_worst = 10
  end
  if $mode = 1
    set main_gain = "$worst_gain"
    set main_idd = "$idd_max"
    set main_vmin = "$vmin_worst"
    set main_vmax = "$vmax_worst"
    set worst_gain = 1000
    set idd_max = 0
    set vmin_worst = 0
    set vmax_worst = 10
  end
  foreach level 0 1
    if $mode = 0
      alterparam ibias = 0
      alterparam rsel = 1
    end
    if $mode = 1
      alterparam ibias = 0.6u
      alterparam rsel = 1e15
    end
    if $mode = 2
      alterparam ibias = 1.6u
      alterparam rsel = 1e15
    end
    alterparam cmsel = $level
    reset

    * down from 0.4 V
    set vlow = 1
    set open = 1
    foreach target 0.40 0.35 0.30 0.25 0.20 0.15 0.10 0.05
      alter vtgt dc = $target
      op
      let vo = v(out)
      let isup = -i(vdd)
      set vout = "$&vo"
      set supply = "$&isup"
      ac lin 1 1 1
      let g = db(v(out))
      set gain = "$&g"
      destroy all
      if abs($vout - $target) > 2m
        set gain = 0
      end
      if $supply > $idd_max
        set idd_max = "$supply"
      end
      if $target > 0.0999
        if $gain < $worst_gain
          set worst_gain = "$gain"
        end
      end
      if $open = 1
        if $gain >= 70
          set vlow = "$target"
        else
          set open = 0
        end
      end
    end

    * up from 0.4 V
    set vhigh = 0
    set open = 1
    foreach target 0.40 0.50 0.60 0.70 0.80 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25
      if $target < $vtop_grid
        alter vtgt dc = $target
        op
        let vo = v(out)
        let isup = -i(vdd)
        set vout = "$&vo"
        set supply = "$&isup"
        ac lin 1 1 1
        let g = db(v(out))
        set gain = "$&g"
        destroy all
        if abs($vout - $target) > 2m
          set gain = 0
        end
        if $supply > $idd_max
          set idd_max = "$supply"
        end
        if $target < $vtop_req + 1m
          if $gain < $worst_gain
            set worst_gain = "$gain"
          end
        end
        if $open = 1
          if $gain >= 70
            set vhigh = "$target"
          else
            set open = 0
          end
        end
      end
    end

    if $vlow > $vmin_worst
      set vmin_worst = "$vlow"
    end
    if $vhigh < $vmax_worst
      set vmax_worst = "$vhigh"
    end
  end
end

set stress_gain = "$worst_gain"
set stress_idd = "$idd_max"
set stress_vmin = "$vmin_worst"

* UGF and offset at the nominal point
alterparam ibias = 0
alterparam rsel = 1
alterparam cmsel = 0
reset
alter vtgt dc = 0.4
op
let vos = (v(inn) - v(inp))*1e6
let vo = v(out)
set vos_sys = "$&vos"
set vout = "$&vo"
ac dec 40 10 1g
let ugf_hz = 0
meas ac ugf_hz when vm(out)=1 fall=1
let ugf_mhz = ugf_hz/1e6
set ugf_value = "$&ugf_mhz"
destroy all
if abs($vout - 0.4) > 2m
  set ugf_value = 0
  set broken = 1
end

* bias settling after IBIAS steps on
alterparam ibias = 1u
alterparam rsel = 1e15
alterparam cmsel = 0
reset
alter vtgt dc = 0.4
op
let vslow = v(slow)
let dc_sink = v(xdut.bias_sink)
let dc_out = v(xdut.bias_out)
let dc_casc = v(xdut.bias_casc)
let dc_mirror = v(xdut.mirror)
set vpin_level = "$&vslow"
set sink_level = "$&dc_sink"
set out_level = "$&dc_out"
set casc_level = "$&dc_casc"
set mirror_level = "$&dc_mirror"
destroy all
alterparam vpin = $vpin_level
alterparam rpin = 1
alterparam ibias = 0
alterparam ibstep = 1u
reset
tran 2n 5u
let off_sink = (abs(v(xdut.bias_sink) - $sink_level) gt 0.01*$sink_level) * time
let off_out = (abs(v(xdut.bias_out) - $out_level) gt 0.01*$out_level) * time
let off_casc = (abs(v(xdut.bias_casc) - $casc_level) gt 0.01*$casc_level) * time
let off_mirror = (abs(v(xdut.mirror) - $mirror_level) gt 0.01*$mirror_level) * time
let t_sink = (vecmax(off_sink) - 0.1u)*1e6
let t_out = (vecmax(off_out) - 0.1u)*1e6
let t_casc = (vecmax(off_casc) - 0.1u)*1e6
let t_mirror = (vecmax(off_mirror) - 0.1u)*1e6
let t_bias = t_sink
if t_out > t_bias
  let t_bias = t_out
end
if t_casc > t_bias
  let t_bias = t_casc
end
set settle_bias = "$&t_bias"
set settle_mirror = "$&t_mirror"
echo "bias settling: sink $&t_sink us, out $&t_out us, casc $&t_casc us, mirror $&t_mirror us"
destroy all
alterparam ibstep = 0
alterparam rpin = 1e15
alterparam ibias = 0
alterparam rsel = 1

* a dead amplifier or a dead bias never passes
if $main_idd < 0.5u
  set broken = 1
end
if $main_gain > 999
  set broken = 1
end
if $broken = 1
  set main_gain = 0
  set main_vmin = 1
  set main_vmax = 0
  set ugf_value = 0
end
if $stress_idd < 0.5u
  set stress_gain = 0
  set stress_vmin = 1
end
if $stress_gain > 999
  set stress_gain = 0
  set stress_vmin = 1
end

let idd_ua = $main_idd*1e6
let idd_stress_ua = $stress_idd*1e6
let margin_mv = ($main_vmax - $vtop_req)*1000
echo "gain_db = $main_gain"
echo "vout_min_v = $main_vmin"
echo "vout_max_v = $main_vmax"
echo "vout_top_margin_mv = $&margin_mv"
echo "idd_ua = $&idd_ua"
echo "ugf_mhz = $ugf_value"
echo "vos_sys_uv = $vos_sys"
echo "gain_stress_db = $stress_gain"
echo "vout_stress_min_v = $stress_vmin"
echo "idd_stress_ua = $&idd_stress_ua"
echo "bias_settle_us = $settle_bias"
echo "mirror_settle_us = $settle_mirror"
.endc
.end
