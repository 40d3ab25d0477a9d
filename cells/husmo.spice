* ==============================================================================
* husmo.spice                 Husmo DAC top level
* ==============================================================================
.subckt husmo VDD VSS IREF OUT B7 B6 B5 B4 B3 B2 B1 B0

* bias and references
xbias IB_OTA IB_GB IB_DR VDD VSS husmo_bias
xdr   DUMP IB_DR VDD VSS husmo_dumpref
xgb   VG DUMP IB_GB VDD VSS husmo_gatebias

* regulated cascode
xota  DUMP SUM VC SUM IB_OTA VDD VSS husmo_ota
xmc   OUT SUM VC VSS husmo_cascode

* ladder and drivers
xlad  IREF SUM DUMP VG GS7 GS6 GS5 GS4 GS3 GS2 GS1 GS0
+     GD7 GD6 GD5 GD4 GD3 GD2 GD1 GD0 VSS husmo_ladder
xdrv  B7 B6 B5 B4 B3 B2 B1 B0 GS7 GS6 GS5 GS4 GS3 GS2 GS1 GS0
+     GD7 GD6 GD5 GD4 GD3 GD2 GD1 GD0 VG VDD VSS husmo_drivers

* wire loads between blocks
xwvc  VC   VSS cparasitic c=30f
xwsum SUM  VSS cparasitic c=40f
xwdmp DUMP VSS cparasitic c=60f
xwvg  VG   VSS cparasitic c=80f
.ends husmo
