* ==============================================================================
* husmo_ladder.spice          M-2M current-division ladder with dummy ladders
* ==============================================================================
* Every weight and switch is the unit sg13_lv_nmos w=15u l=3u (W/L 5). Long L
* keeps velocity saturation small and gives 45 um2 per unit for matching
* (sigma VT 0.58 mV). The whole ladder looks like one unit from IREF, so the
* unit carries the 20 uA reference at i_f about 7 (ispec_sq 0.65 uA at tt,
* L=3u tables), moderate inversion with the drain ends near pinch-off.
*
* Stage 1 (B7) and stage 2 (B6) have a dummy ladder, an exact copy of the
* ladder that follows them with every switch on that bit, in place of their
* output leg. Both branches of those stages then carry the same devices at the
* same potentials, so the velocity-saturation error of their split cancels.
* Stages 1 to 3 and the first stage of each dummy use 2 x 2 composites
* (same W/L, four times the area) for matching.

* ------------------------------------------------------------------------------
* Unit and composite
* ------------------------------------------------------------------------------
.subckt husmo_ladder_unit D G S B
xm D G S B sg13_lv_nmos w=15u l=3u as=7.2p ad=7.2p ps=30.96u pd=30.96u
.ends husmo_ladder_unit

* two parallel pairs in series: W/L of one unit, 4x area
.subckt husmo_ladder_quad D G S B
xa1 D   G mid B husmo_ladder_unit
xa2 D   G mid B husmo_ladder_unit
xb1 mid G S   B husmo_ladder_unit
xb2 mid G S   B husmo_ladder_unit
.ends husmo_ladder_quad

* ------------------------------------------------------------------------------
* Stages 3 to 8 and termination
* ------------------------------------------------------------------------------
* TS and TD are the termination leg's switch gates: VSS and VG in the main
* ladder, the bit's own pair inside a dummy.
.subckt husmo_ladder_tail N SUM DUMP VG
+ GS5 GS4 GS3 GS2 GS1 GS0 GD5 GD4 GD3 GD2 GD1 GD0 TS TD VSS

* stage 3, composite
xl3  m3   VG  N    VSS husmo_ladder_quad
xs3s SUM  GS5 m3   VSS husmo_ladder_quad
xs3d DUMP GD5 m3   VSS husmo_ladder_quad
xr3  n4   VG  N    VSS husmo_ladder_quad

* stage 4
xl4  m4   VG  n4   VSS husmo_ladder_unit
xs4s SUM  GS4 m4   VSS husmo_ladder_unit
xs4d DUMP GD4 m4   VSS husmo_ladder_unit
xr4  n5   VG  n4   VSS husmo_ladder_unit

* stage 5
xl5  m5   VG  n5   VSS husmo_ladder_unit
xs5s SUM  GS3 m5   VSS husmo_ladder_unit
xs5d DUMP GD3 m5   VSS husmo_ladder_unit
xr5  n6   VG  n5   VSS husmo_ladder_unit

* stage 6
xl6  m6   VG  n6   VSS husmo_ladder_unit
xs6s SUM  GS2 m6   VSS husmo_ladder_unit
xs6d DUMP GD2 m6   VSS husmo_ladder_unit
xr6  n7   VG  n6   VSS husmo_ladder_unit

* stage 7
xl7  m7   VG  n7   VSS husmo_ladder_unit
xs7s SUM  GS1 m7   VSS husmo_ladder_unit
xs7d DUMP GD1 m7   VSS husmo_ladder_unit
xr7  n8   VG  n7   VSS husmo_ladder_unit

* stage 8
xl8  m8   VG  n8   VSS husmo_ladder_unit
xs8s SUM  GS0 m8   VSS husmo_ladder_unit
xs8d DUMP GD0 m8   VSS husmo_ladder_unit

* termination, a switched leg like the others
xlt  mt   VG  n8   VSS husmo_ladder_unit
xsts SUM  TS  mt   VSS husmo_ladder_unit
xstd DUMP TD  mt   VSS husmo_ladder_unit
.ends husmo_ladder_tail

* ------------------------------------------------------------------------------
* Stage 2 onwards, with the stage-2 dummy
* ------------------------------------------------------------------------------
* DS and DD drive the stage-2 dummy; inside the stage-1 dummy every gate pair
* is B7's.
.subckt husmo_ladder_upper N SUM DUMP VG DS DD
+ GS5 GS4 GS3 GS2 GS1 GS0 GD5 GD4 GD3 GD2 GD1 GD0 TS TD VSS

* stage-2 dummy: series composite, then a tail on DS and DD
xdr2 d3 VG N VSS husmo_ladder_quad
xdt  d3 SUM DUMP VG DS DS DS DS DS DS DD DD DD DD DD DD DS DD VSS husmo_ladder_tail

* stage 2 series composite and the real tail
xr2  n3 VG N VSS husmo_ladder_quad
xt   n3 SUM DUMP VG GS5 GS4 GS3 GS2 GS1 GS0 GD5 GD4 GD3 GD2 GD1 GD0 TS TD VSS
+    husmo_ladder_tail
.ends husmo_ladder_upper

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
.subckt husmo_ladder IREF SUM DUMP VG
+ GS7 GS6 GS5 GS4 GS3 GS2 GS1 GS0 GD7 GD6 GD5 GD4 GD3 GD2 GD1 GD0 VSS

* stage-1 dummy on B7
xdr1 d2 VG IREF VSS husmo_ladder_quad
xdu  d2 SUM DUMP VG GS7 GD7 GS7 GS7 GS7 GS7 GS7 GS7 GD7 GD7 GD7 GD7 GD7 GD7
+    GS7 GD7 VSS husmo_ladder_upper

* stage 1 series composite and the rest of the ladder
xr1  n2 VG IREF VSS husmo_ladder_quad
xup  n2 SUM DUMP VG GS6 GD6 GS5 GS4 GS3 GS2 GS1 GS0 GD5 GD4 GD3 GD2 GD1 GD0
+    VSS VG VSS husmo_ladder_upper
.ends husmo_ladder
