* ==============================================================================
* husmo_drivers.spice         Bit drivers on the VG rail
* ==============================================================================
* GS follows B and GD follows not-B, both at VG level, so an on switch gets
* exactly the ladder's gate voltage. The pull-down gates swing to VDD, and the
* pull-up PMOS has its source and n-well on VG, so it sees VSG = VG for the
* whole edge. Drive strength scales with the switch units that each bit
* carries (B7 20, B6 10, B5 4, B4 to B0 1 per side).

* ------------------------------------------------------------------------------
* One bit
* ------------------------------------------------------------------------------
* Diffusion areas and perimeters of multi-finger devices are shared-strip
* estimates (0.29 um per side of each finger).
.subckt husmo_drivers_bit B GS GD VG VDD VSS
+ wup=7.5u nup=1 wdn=1u ndn=1 wbp=1u wbn=0.5u

* input inverter, small load on the register
xi1p bx B   VDD VDD sg13_lv_pmos w=1u   l=0.13u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xi1n bx B   VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* complementary VDD-level pair; bb drives the GD leg, bn the GS leg
xi2p bb bx  VDD VDD sg13_lv_pmos w={wbp} l=0.13u as={wbp*0.48u} ad={wbp*0.48u}
+    ps={2*wbp+0.96u} pd={2*wbp+0.96u}
xi2n bb bx  VSS VSS sg13_lv_nmos w={wbn} l=0.13u as={wbn*0.48u} ad={wbn*0.48u}
+    ps={2*wbn+0.96u} pd={2*wbn+0.96u}
xi3p bn bb  VDD VDD sg13_lv_pmos w={wbp} l=0.13u as={wbp*0.48u} ad={wbp*0.48u}
+    ps={2*wbp+0.96u} pd={2*wbp+0.96u}
xi3n bn bb  VSS VSS sg13_lv_nmos w={wbn} l=0.13u as={wbn*0.48u} ad={wbn*0.48u}
+    ps={2*wbn+0.96u} pd={2*wbn+0.96u}

* GS leg: pull-up sized for 1.8 uA/um at VSG 0.5 V (tt, L=0.5u tables)
xgsp GS bn  VG  VG  sg13_lv_pmos w={wup} l=0.5u ng={nup} as={wup*0.29u} ad={wup*0.29u}
+    ps={wup+0.58u*nup} pd={wup+0.58u*nup}
xgsn GS bn  VSS VSS sg13_lv_nmos w={wdn} l=0.5u ng={ndn} as={wdn*0.29u} ad={wdn*0.29u}
+    ps={wdn+0.58u*ndn} pd={wdn+0.58u*ndn}

* GD leg
xgdp GD bb  VG  VG  sg13_lv_pmos w={wup} l=0.5u ng={nup} as={wup*0.29u} ad={wup*0.29u}
+    ps={wup+0.58u*nup} pd={wup+0.58u*nup}
xgdn GD bb  VSS VSS sg13_lv_nmos w={wdn} l=0.5u ng={ndn} as={wdn*0.29u} ad={wdn*0.29u}
+    ps={wdn+0.58u*ndn} pd={wdn+0.58u*ndn}
.ends husmo_drivers_bit

* ------------------------------------------------------------------------------
* Eight bits
* ------------------------------------------------------------------------------
.subckt husmo_drivers B7 B6 B5 B4 B3 B2 B1 B0
+ GS7 GS6 GS5 GS4 GS3 GS2 GS1 GS0 GD7 GD6 GD5 GD4 GD3 GD2 GD1 GD0 VG VDD VSS

* B7: 20 units, about 12 pF, under 20 ns at VG 0.42 V (fast_hot)
xb7 B7 GS7 GD7 VG VDD VSS husmo_drivers_bit wup=150u nup=10 wdn=20u ndn=4 wbp=8u wbn=4u
* B6: 10 units
xb6 B6 GS6 GD6 VG VDD VSS husmo_drivers_bit wup=75u  nup=5  wdn=10u ndn=2 wbp=4u wbn=2u
* B5: 4 units
xb5 B5 GS5 GD5 VG VDD VSS husmo_drivers_bit wup=30u  nup=2  wdn=4u  ndn=1 wbp=2u wbn=1u
* B4 to B0: one unit each
xb4 B4 GS4 GD4 VG VDD VSS husmo_drivers_bit wup=7.5u nup=1  wdn=1u  ndn=1 wbp=1u wbn=0.5u
xb3 B3 GS3 GD3 VG VDD VSS husmo_drivers_bit wup=7.5u nup=1  wdn=1u  ndn=1 wbp=1u wbn=0.5u
xb2 B2 GS2 GD2 VG VDD VSS husmo_drivers_bit wup=7.5u nup=1  wdn=1u  ndn=1 wbp=1u wbn=0.5u
xb1 B1 GS1 GD1 VG VDD VSS husmo_drivers_bit wup=7.5u nup=1  wdn=1u  ndn=1 wbp=1u wbn=0.5u
xb0 B0 GS0 GD0 VG VDD VSS husmo_drivers_bit wup=7.5u nup=1  wdn=1u  ndn=1 wbp=1u wbn=0.5u
.ends husmo_drivers
