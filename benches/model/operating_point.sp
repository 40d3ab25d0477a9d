Husmo model: VG and DUMP of the bias blocks at one corner
* ==============================================================================
* operating_point.sp          Gate and dump levels for the stage benches
* ==============================================================================
.include @HEADER@
.include @NETLIST@

vdd  vdd 0 {vdd}

* bias, dump reference and gate bias as in the top level
xbias ib_ota ib_gb ib_dr vdd 0 husmo_bias
xdr   dump ib_dr vdd 0 husmo_dumpref
xgb   vg dump ib_gb vdd 0 husmo_gatebias

* OTA bias input on its consumer diode
xl1  ib_ota ib_ota vdd vdd sg13_lv_pmos w=4u l=3u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* The ladder at code 0 looks like one unit from IREF, with its whole current
* returned through DUMP. The gatebias bench uses the same stand-in.
xlu  dump vg iref 0 sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
vmi  iref refs 0
iref refs 0 20u
rref refs 0 50meg

.control
set num_threads=1
op
let vg_level   = v(vg)
let dump_level = v(dump)
let iref_level = v(iref)
let ladder_i   = i(vmi)
echo "result vg $&vg_level"
echo "result dump $&dump_level"
echo "result iref_node $&iref_level"
echo "result ladder_i $&ladder_i"
.endc
.end
