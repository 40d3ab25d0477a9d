* ==============================================================================
* husmo_drivers.spice         Bit drivers on the VG rail
* ==============================================================================
* GS follows B and GD follows not-B, both at VG level, so an on switch gets
* exactly the ladder's gate voltage. Each output is pulled up from VG by an
* NMOS pass device and a PMOS side by side, and pulled down by a long or
* narrow NMOS, every gate at VDD level. The pass device starts each rise with
* VGS = VDD, the same drive that the pull-down starts each fall with, so both
* edges of a leg take about the same time at every corner. Near VG its VGS
* falls to VDD - VG less its body effect, and the PMOS (source and n-well on
* VG) completes the edge.
*
* The rise starts faster than the fall and ends slower, so a leg's two gates
* cross at 0.6 to 0.75 of their swing in both directions and its new switch
* is on before the old one turns off. Drive strength follows the switch units
* that each bit carries (B7 20, B6 10, B5 4, B4 to B0 1 per side), with longer
* channels where the width is at its 0.3 um minimum, so every bit switches in
* step with B7.
*
* The chain has two inverters. With a small third one in front, the DC
* sweep of the whole circuit over codes 255 to 224 needed gmin stepping at 12
* to 14 codes at tt and at all 32 at slow_cold, against 3 and 16 with two.

* ------------------------------------------------------------------------------
* One bit
* ------------------------------------------------------------------------------
* Diffusion areas and perimeters of multi-finger devices are shared-strip
* estimates (0.29 um per side of each finger).
.subckt husmo_drivers_bit B GS GD VG VDD VSS
+ wup=0.8u nup=1 wps=0.3u lps=1.5u wdn=0.3u ldn=3u wbp=1u wbn=0.5u

* two-stage chain: bn after one inverter, bb after two
xi1p bn B   VDD VDD sg13_lv_pmos w={wbp} l=0.13u as={wbp*0.48u} ad={wbp*0.48u}
+    ps={2*wbp+0.96u} pd={2*wbp+0.96u}
xi1n bn B   VSS VSS sg13_lv_nmos w={wbn} l=0.13u as={wbn*0.48u} ad={wbn*0.48u}
+    ps={2*wbn+0.96u} pd={2*wbn+0.96u}
xi2p bb bn  VDD VDD sg13_lv_pmos w={wbp} l=0.13u as={wbp*0.48u} ad={wbp*0.48u}
+    ps={2*wbp+0.96u} pd={2*wbp+0.96u}
xi2n bb bn  VSS VSS sg13_lv_nmos w={wbn} l=0.13u as={wbn*0.48u} ad={wbn*0.48u}
+    ps={2*wbn+0.96u} pd={2*wbn+0.96u}

* GS leg: pass on bb, PMOS and pull-down on bn
xgsa GS bb  VG  VSS sg13_lv_nmos w={wps} l={lps} as={wps*0.29u} ad={wps*0.29u}
+    ps={wps+0.58u} pd={wps+0.58u}
xgsp GS bn  VG  VG  sg13_lv_pmos w={wup} l=0.5u ng={nup} as={wup*0.29u} ad={wup*0.29u}
+    ps={wup+0.58u*nup} pd={wup+0.58u*nup}
xgsn GS bn  VSS VSS sg13_lv_nmos w={wdn} l={ldn} as={wdn*0.29u} ad={wdn*0.29u}
+    ps={wdn+0.58u} pd={wdn+0.58u}

* GD leg: pass on bn, PMOS and pull-down on bb
xgda GD bn  VG  VSS sg13_lv_nmos w={wps} l={lps} as={wps*0.29u} ad={wps*0.29u}
+    ps={wps+0.58u} pd={wps+0.58u}
xgdp GD bb  VG  VG  sg13_lv_pmos w={wup} l=0.5u ng={nup} as={wup*0.29u} ad={wup*0.29u}
+    ps={wup+0.58u*nup} pd={wup+0.58u*nup}
xgdn GD bb  VSS VSS sg13_lv_nmos w={wdn} l={ldn} as={wdn*0.29u} ad={wdn*0.29u}
+    ps={wdn+0.58u} pd={wdn+0.58u}
.ends husmo_drivers_bit

* ------------------------------------------------------------------------------
* Eight bits
* ------------------------------------------------------------------------------
* B7 is sized for 10 to 90 % edges of 5 to 10 ns into 20 units (about
* 12 pF) with all bits switching, rise and fall within a factor of 1.6 at
* every corner. The PMOS sets how close the rise comes to the drooping rail.
* With 15 um it reached 90 % only after 21 ns in the whole circuit at
* fast_hot (extracted), so it is 30 um, while the pass device stays at 2 um
* to keep the fast_hot rise from outrunning the fall by more than 1.6.
.subckt husmo_drivers B7 B6 B5 B4 B3 B2 B1 B0
+ GS7 GS6 GS5 GS4 GS3 GS2 GS1 GS0 GD7 GD6 GD5 GD4 GD3 GD2 GD1 GD0 VG VDD VSS

* B7: 20 units
xb7 B7 GS7 GD7 VG VDD VSS husmo_drivers_bit wup=30u  nup=5 wps=2u   lps=0.5u wdn=1u   ldn=0.5u
+   wbp=2u wbn=1u
* B6: 10 units
xb6 B6 GS6 GD6 VG VDD VSS husmo_drivers_bit wup=7.5u nup=1 wps=1u   lps=0.5u wdn=0.5u ldn=0.5u
+   wbp=1u wbn=0.5u
* B5: 4 units
xb5 B5 GS5 GD5 VG VDD VSS husmo_drivers_bit wup=3u   nup=1 wps=0.4u lps=0.5u wdn=0.4u ldn=1u
+   wbp=1u wbn=0.5u
* B4 to B0: one unit each
xb4 B4 GS4 GD4 VG VDD VSS husmo_drivers_bit wup=0.8u nup=1 wps=0.3u lps=1.5u wdn=0.3u ldn=3u
+   wbp=1u wbn=0.5u
xb3 B3 GS3 GD3 VG VDD VSS husmo_drivers_bit wup=0.8u nup=1 wps=0.3u lps=1.5u wdn=0.3u ldn=3u
+   wbp=1u wbn=0.5u
xb2 B2 GS2 GD2 VG VDD VSS husmo_drivers_bit wup=0.8u nup=1 wps=0.3u lps=1.5u wdn=0.3u ldn=3u
+   wbp=1u wbn=0.5u
xb1 B1 GS1 GD1 VG VDD VSS husmo_drivers_bit wup=0.8u nup=1 wps=0.3u lps=1.5u wdn=0.3u ldn=3u
+   wbp=1u wbn=0.5u
xb0 B0 GS0 GD0 VG VDD VSS husmo_drivers_bit wup=0.8u nup=1 wps=0.3u lps=1.5u wdn=0.3u ldn=3u
+   wbp=1u wbn=0.5u
.ends husmo_drivers
