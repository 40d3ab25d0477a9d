* ==============================================================================
* husmo_cascode.spice         Output cascode of the regulated loop
* ==============================================================================
* MC carries the sum current from OUT into SUM with its gate on VC. W/L 20 in
* four 10u x 2u fingers: at code 255 (19.92 uA) and slow_cold VC sits near
* 0.53 V, 0.25 V under the OTA's ceiling of VDD - 0.3 V, and at code 1 and
* fast_hot near 0.19 V, above its floor of 0.1 V. At midscale and tt MC runs
* at IC 0.6 (gm/ID 22, L=2u tables). Fingers stay at 10 um, where the model's
* threshold is lowest.
*
* CFF ties VC to SUM. Without it the SUM pole, (gm_MC + G_ladder)/C_SUM, falls
* with the code current to about 200 kHz at code 1, under the loop crossover.
* With CFF the path from VC to SUM flattens to CFF/(CFF + C_SUM) above that
* pole. SUM carries about 6.3 pF (loop bench at code 128, tt), so 1.5 pF
* gives a high-frequency share of about 0.2 against a DC share of about 0.8
* at high codes. The low codes then cross over near 0.35 MHz with margin to
* spare, and the OTA output sees half the load of a 3 pF CFF.

.subckt husmo_cascode OUT SUM VC VSS
xmc0 OUT VC SUM VSS sg13_lv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xmc1 OUT VC SUM VSS sg13_lv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xmc2 OUT VC SUM VSS sg13_lv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xmc3 OUT VC SUM VSS sg13_lv_nmos w=10u l=2u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xcff VC  SUM cap_cmim w=31.6u l=31.6u
.ends husmo_cascode
