Husmo bit drivers: bit-7 gate edges into the switch load
* ==============================================================================
* drivers.sp                  Bit-7 edges with all bits switching
* ==============================================================================
* VG is the gate-bias block's at each corner (gatebias bench, schematic),
* lowest at fast_hot, and reaches the drivers through the rail's output
* resistance and capacitor (review R12, R19), so the rail's droop during the
* edge is part of the figure. All eight bits move together, so VG droops as
* much as on a midscale carry.
.param vgc   = {vdd < 1.14 ? 0.501 : (vdd > 1.26 ? 0.404 : 0.451)}
.param vdmp  = {vdd < 1.14 ? 0.213 : (vdd > 1.26 ? 0.270 : 0.231)}
.param rbit  = 1k
.param edge  = 1n
.param trise = 100n
.param tfall = 300n

* supplies and rail
vdd  vdd  0 {vdd}
vvg  vgs  0 {vgc}
rvg  vgs  vg 1.3k
cvg  vg   0 67p

* bits through the register's output resistance, 0 to 255 and back
vbits bits 0 pwl(0 0 {trise} 0 {trise+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)
rb7 bits b7 {rbit}
rb6 bits b6 {rbit}
rb5 bits b5 {rbit}
rb4 bits b4 {rbit}
rb3 bits b3 {rbit}
rb2 bits b2 {rbit}
rb1 bits b1 {rbit}
rb0 bits b0 {rbit}

* switch loads: unit gates (w=15u l=3u) over channels at the dump potential,
* 20 units a side on B7, 10 on B6, 4 on B5, 1 on B4 to B0
vch ch 0 {vdmp}
xls7 ch gs7 ch 0 sg13_lv_nmos w=300u l=3u ng=20 as=87p ad=87p ps=311.6u pd=311.6u
xld7 ch gd7 ch 0 sg13_lv_nmos w=300u l=3u ng=20 as=87p ad=87p ps=311.6u pd=311.6u
xls6 ch gs6 ch 0 sg13_lv_nmos w=150u l=3u ng=10 as=43.5p ad=43.5p ps=155.8u pd=155.8u
xld6 ch gd6 ch 0 sg13_lv_nmos w=150u l=3u ng=10 as=43.5p ad=43.5p ps=155.8u pd=155.8u
xls5 ch gs5 ch 0 sg13_lv_nmos w=60u l=3u ng=4 as=17.4p ad=17.4p ps=62.3u pd=62.3u
xld5 ch gd5 ch 0 sg13_lv_nmos w=60u l=3u ng=4 as=17.4p ad=17.4p ps=62.3u pd=62.3u
xls4 ch gs4 ch 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xld4 ch gd4 ch 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xls3 ch gs3 ch 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xld3 ch gd3 ch 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xls2 ch gs2 ch 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xld2 ch gd2 ch 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xls1 ch gs1 ch 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xld1 ch gd1 ch 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xls0 ch gs0 ch 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
xld0 ch gd0 ch 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u

xdut b7 b6 b5 b4 b3 b2 b1 b0 gs7 gs6 gs5 gs4 gs3 gs2 gs1 gs0 gd7 gd6 gd5 gd4 gd3 gd2 gd1 gd0
+    vg vdd 0 husmo_drivers

.control
* times repeat trise and tfall; levels are read 100 ns after each edge
save v(gs7) v(gd7) v(vg) v(b7)
tran 0.05n 450n

* each edge against the gate's own levels before and after it
meas tran gs7_low   find v(gs7) at=99n
meas tran gd7_high  find v(gd7) at=99n
meas tran gs7_high  find v(gs7) at=200n
meas tran gd7_low   find v(gd7) at=200n
meas tran gs7_end   find v(gs7) at=400n
meas tran gd7_end   find v(gd7) at=400n
let gs7_swing_up = gs7_high - gs7_low
let gd7_swing_up = gd7_high - gd7_low
let gs7_swing_dn = gs7_high - gs7_end
let gd7_swing_dn = gd7_end - gd7_low
let gs7_r10 = gs7_low + 0.1*gs7_swing_up
let gs7_r90 = gs7_low + 0.9*gs7_swing_up
let gd7_f90 = gd7_low + 0.9*gd7_swing_up
let gd7_f10 = gd7_low + 0.1*gd7_swing_up
let gs7_f90 = gs7_end + 0.9*gs7_swing_dn
let gs7_f10 = gs7_end + 0.1*gs7_swing_dn
let gd7_r10 = gd7_low + 0.1*gd7_swing_dn
let gd7_r90 = gd7_low + 0.9*gd7_swing_dn
meas tran gs7_rise trig v(gs7) val=$&gs7_r10 rise=1 targ v(gs7) val=$&gs7_r90 rise=1
meas tran gd7_fall trig v(gd7) val=$&gd7_f90 fall=1 targ v(gd7) val=$&gd7_f10 fall=1
meas tran gs7_fall trig v(gs7) val=$&gs7_f90 fall=1 targ v(gs7) val=$&gs7_f10 fall=1
meas tran gd7_rise trig v(gd7) val=$&gd7_r10 rise=1 targ v(gd7) val=$&gd7_r90 rise=1

* where GS7 and GD7 cross, as a fraction of the mean swing
meas tran t_up when v(gs7)=v(gd7) from=100n to=200n
meas tran t_dn when v(gs7)=v(gd7) from=300n to=400n
meas tran v_up find v(gs7) at=t_up
meas tran v_dn find v(gs7) at=t_dn
let cross_up = (v_up - (gs7_low + gd7_low)/2)/((gs7_swing_up + gd7_swing_up)/2)
let cross_dn = (v_dn - (gs7_end + gd7_low)/2)/((gs7_swing_dn + gd7_swing_dn)/2)
meas tran vg_low min v(vg) from=100n to=400n

* figures
let gs7_rise_ns = 1e9*gs7_rise
let gs7_fall_ns = 1e9*gs7_fall
let gd7_rise_ns = 1e9*gd7_rise
let gd7_fall_ns = 1e9*gd7_fall
let edges = vector(4)
let edges[0] = gs7_rise
let edges[1] = gd7_fall
let edges[2] = gs7_fall
let edges[3] = gd7_rise
let edge_ns = 1e9*vecmax(edges)
let ratio = vecmax(edges)/vecmin(edges)
let vg_low_v = vg_low
echo "gs7_rise_ns = $&gs7_rise_ns"
echo "gs7_fall_ns = $&gs7_fall_ns"
echo "gd7_rise_ns = $&gd7_rise_ns"
echo "gd7_fall_ns = $&gd7_fall_ns"
echo "edge_ns = $&edge_ns"
echo "ratio = $&ratio"
echo "cross_up = $&cross_up"
echo "cross_dn = $&cross_dn"
echo "vg_low_v = $&vg_low_v"
set wr_singlescale
set wr_vecnames
wrdata drivers.dat v(b7) v(gs7) v(gd7) v(vg)
.endc
.end
