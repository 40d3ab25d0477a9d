* ==============================================================================
* husmo_ota.spice             Folded-cascode OTA driving the output cascode
* ==============================================================================
* Operating points are at tt with IBIAS = 1 uA; every bias current scales with
* IBIAS. gm/ID figures are from the project's tables at tt.
*
* Input offset, worked by hand from device areas. Each group's VT sigma is
* A_VT/sqrt(WL) per side, referred to the input by gm_group/gm_pair, with
* gm_pair = 29 uS per side:
*
*   group              area per side   sigma VT   weight   input sigma
*   input pair         840 um2         76 uV      1        107 uV
*   folded sinks       4960 um2        55 uV      0.64     51 uV
*   mirror             576 um2         92 uV      0.33     43 uV
*   cascodes           24 um2          796 uV     0.016    18 uV
*   beta, all groups                                       9 uV
*   total (sqrt 2 for the pair of sides included above)   128 uV
*
* The cascode weight is (gds_sink + gds_pair)/gm_pair, because a cascode VT
* step moves the fold node.
*
* The mirror's gate current, 0.2 % (tt) to 0.5 % (fast_hot) of its drain
* current, flows into node mirror alone and shows as a systematic input offset
* (about 30 uV at tt and 70 uV at fast_hot). At a fixed W/L it grows as L^2,
* while the mirror's share of the random offset falls only as 1/L, which is
* why the mirror is no longer than 24 um.

.subckt husmo_ota INP INN OUT KEEP IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias from IBIAS
* ------------------------------------------------------------------------------
* PMOS unit w=2u l=4u carries 0.5 uA at IC 5; the diode takes the 1 uA IBIAS
xb0_0   IBIAS    IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xb0_1   IBIAS    IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 1.75 uA to the tail; the cascode bias branch adds 0.25 uA there, 2 uA in all
xtail0  tail     IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xtail1  tail     IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xtail2  tail     IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xtail3  tail     IBIAS        VDD      VDD  sg13_lv_pmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 0.4 uA into one sink column, 0.25 uA to the cascode bias, 0.15 uA to the
* output sink diode
xbsink  bias_sink IBIAS        VDD      VDD  sg13_lv_pmos w=1.6u l=4u as=0.768p ad=0.768p ps=4.16u pd=4.16u
xbcasc  bias_casc IBIAS        VDD      VDD  sg13_lv_pmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xbout   bias_out IBIAS        VDD      VDD  sg13_lv_pmos w=0.5u l=4u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* sink diode, one column of the folded sinks
xdsink  bias_sink bias_sink    VSS      VSS  sg13_lv_nmos w=10u l=124u as=4.8p ad=4.8p ps=20.96u pd=20.96u
* The cascode bias is referred to the tail, so the fold nodes sit a few UT
* under the pair's sources at every corner and input level. The diode runs at
* about 1/40 of the cascodes' current density, which puts the folds about
* 0.15 V under the tail at tt; its current joins the tail current.
xdcasc0 bias_casc bias_casc    tail     VSS  sg13_lv_nmos w=9.6u l=2u as=4.608p ad=4.608p ps=20.16u pd=20.16u
xdcasc1 bias_casc bias_casc    tail     VSS  sg13_lv_nmos w=9.6u l=2u as=4.608p ad=4.608p ps=20.16u pd=20.16u
xdcasc2 bias_casc bias_casc    tail     VSS  sg13_lv_nmos w=9.6u l=2u as=4.608p ad=4.608p ps=20.16u pd=20.16u
* output sink diode, weak inversion so the output reaches 0.1 V (IC 0.5)
xdout   bias_out bias_out     VSS      VSS  sg13_lv_nmos w=5u l=16u as=2.4p ad=2.4p ps=10.96u pd=10.96u

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* 28 fingers of 10u x 3u per side, 840 um2 for matching, 1 uA per side at
* IC 0.05 (gm/ID 29, L=3u tables). Fingers stay at 10 um, because the model's
* threshold rises with finger width beyond that. The n-well sits on VDD: its
* body effect lifts the tail by 0.1 to 0.15 V, which the fold nodes need at
* fast_hot. Drains and sources are shared between neighbouring fingers.
* The input adds about 1.9 pF to SUM.
xm1_00  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_01  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_02  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_03  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_04  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_05  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_06  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_07  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_08  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_09  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_10  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_11  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_12  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_13  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_14  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_15  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_16  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_17  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_18  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_19  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_20  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_21  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_22  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_23  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_24  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_25  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_26  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm1_27  fold_p   INP          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_00  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_01  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_02  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_03  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_04  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_05  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_06  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_07  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_08  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_09  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_10  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_11  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_12  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_13  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_14  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_15  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_16  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_17  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_18  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_19  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_20  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_21  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_22  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_23  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_24  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_25  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_26  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u
xm2_27  fold_n   INN          tail     VDD  sg13_lv_pmos w=10u l=3u as=2.4p ad=2.4p ps=10.48u pd=10.48u

* ------------------------------------------------------------------------------
* Folded sinks
* ------------------------------------------------------------------------------
* Four columns of 10u x 124u per side carry 1.78 uA at IC 6 to 7 (gm/ID
* 10.5, L=5u tables). The long channel holds their share of the offset to
* 51 uV, and this IC keeps them saturated under the fold node at fast_hot.
xm3_0   fold_p   bias_sink    VSS      VSS  sg13_lv_nmos w=10u l=124u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm3_1   fold_p   bias_sink    VSS      VSS  sg13_lv_nmos w=10u l=124u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm3_2   fold_p   bias_sink    VSS      VSS  sg13_lv_nmos w=10u l=124u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm3_3   fold_p   bias_sink    VSS      VSS  sg13_lv_nmos w=10u l=124u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm4_0   fold_n   bias_sink    VSS      VSS  sg13_lv_nmos w=10u l=124u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm4_1   fold_n   bias_sink    VSS      VSS  sg13_lv_nmos w=10u l=124u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm4_2   fold_n   bias_sink    VSS      VSS  sg13_lv_nmos w=10u l=124u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm4_3   fold_n   bias_sink    VSS      VSS  sg13_lv_nmos w=10u l=124u as=4.8p ad=4.8p ps=20.96u pd=20.96u

* ------------------------------------------------------------------------------
* Cascodes and mirror
* ------------------------------------------------------------------------------
* cascodes, 0.76 uA at IC 1.5 (gm/ID 19, L=5u tables); L=6u for their drain
* resistance, which sets the first-stage gain at fast_hot, against the
* capacitance they add to the fold nodes
xm5     out1     bias_casc    fold_p   VSS  sg13_lv_nmos w=4u l=6u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xm6     mirror   bias_casc    fold_n   VSS  sg13_lv_nmos w=4u l=6u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* Mirror of five 4.8u x 24u fingers per side at IC 4 (gm/ID 12.4, L=5u
* tables). Its 14 pF on node mirror puts the mirror pole near 100 kHz, so the
* pole-zero doublet it makes sits well under the loop crossover.
xm7_0   out1     mirror       VDD      VDD  sg13_lv_pmos w=4.8u l=24u as=2.304p ad=2.304p ps=10.56u pd=10.56u
xm7_1   out1     mirror       VDD      VDD  sg13_lv_pmos w=4.8u l=24u as=2.304p ad=2.304p ps=10.56u pd=10.56u
xm7_2   out1     mirror       VDD      VDD  sg13_lv_pmos w=4.8u l=24u as=2.304p ad=2.304p ps=10.56u pd=10.56u
xm7_3   out1     mirror       VDD      VDD  sg13_lv_pmos w=4.8u l=24u as=2.304p ad=2.304p ps=10.56u pd=10.56u
xm7_4   out1     mirror       VDD      VDD  sg13_lv_pmos w=4.8u l=24u as=2.304p ad=2.304p ps=10.56u pd=10.56u
xm8_0   mirror   mirror       VDD      VDD  sg13_lv_pmos w=4.8u l=24u as=2.304p ad=2.304p ps=10.56u pd=10.56u
xm8_1   mirror   mirror       VDD      VDD  sg13_lv_pmos w=4.8u l=24u as=2.304p ad=2.304p ps=10.56u pd=10.56u
xm8_2   mirror   mirror       VDD      VDD  sg13_lv_pmos w=4.8u l=24u as=2.304p ad=2.304p ps=10.56u pd=10.56u
xm8_3   mirror   mirror       VDD      VDD  sg13_lv_pmos w=4.8u l=24u as=2.304p ad=2.304p ps=10.56u pd=10.56u
xm8_4   mirror   mirror       VDD      VDD  sg13_lv_pmos w=4.8u l=24u as=2.304p ad=2.304p ps=10.56u pd=10.56u

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* Common source, 4.4 uA in two fingers. Its pole, with CFF and the MC gate as
* load, sits several times above the loop crossover. The finger width sets
* where out1 sits against node mirror, and so the systematic offset: 3 um
* keeps SUM - DUMP within 50 uV at the three corners, where 5 um gave 95 uV
* at slow_cold.
xm11_0  OUT      out1         VDD      VDD  sg13_lv_pmos w=3u l=1u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xm11_1  OUT      out1         VDD      VDD  sg13_lv_pmos w=3u l=1u as=1.44p ad=1.44p ps=6.96u pd=6.96u
* sink, 18 times the output diode; L=16u lowers its drain conductance, so the
* supply current moves less with OUT
xm12_0  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=10u l=16u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm12_1  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=10u l=16u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm12_2  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=10u l=16u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm12_3  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=10u l=16u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm12_4  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=10u l=16u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm12_5  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=10u l=16u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm12_6  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=10u l=16u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm12_7  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=10u l=16u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xm12_8  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=10u l=16u as=4.8p ad=4.8p ps=20.96u pd=20.96u
* Miller compensation, Cc about 1.6 pF and Rz about 94 kOhm. Cc sets the
* loop crossover near 1.2 MHz at midscale, where the SUM pole of MC against
* the ladder costs 15 to 25 degrees. The zero of Rz, about 1 MHz in the left
* half plane, returns that phase. Above it the OTA gain flattens near
* gm_pair Rz, which the loop, scaled by MC and CFF, keeps under 0 dB at every
* code and corner; a larger Rz lifts that plateau through 0 dB at slow_cold.
* Cc also limits the slew of VC after a large code step (first-stage current
* over Cc). At 2 pF the step from code 0 to 255 was still 7.8 LSB off after
* 2 us at fast_hot, and at 1.4 pF the margin there fell to 55 degrees.
xrz      out1     comp         VSS      rppd w=0.5u l=180u
xcc      comp     OUT          cap_cmim w=33u l=33u

* ------------------------------------------------------------------------------
* Keep-alive sink
* ------------------------------------------------------------------------------
* About 30 nA (0.4 LSB) from SUM, a copy of the output sink diode at the same
* width and ten times its length, so that its share holds over corners (29 to
* 33 nA). A series stack of diode copies was tried and its inner nodes upset
* the operating point at -40 C. MC conducts at code 0 as well, the loop stays
* closed there, and VC sits near 0.28 V instead of railing. Every code reads
* 0.4 LSB high, which leaves the endpoint INL and DNL as they are.
xkeep   KEEP     bias_out     VSS      VSS  sg13_lv_nmos w=5u l=160u as=2.4p ad=2.4p ps=10.96u pd=10.96u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The sink gates carry about 140 pF and the mirror gates about 14 pF, which
* the bias diodes alone charge in some 80 us. The kick's sense outruns its
* pull-up by only 1.08 times at slow_cold (1.6 at tt, 2.1 at fast_hot), so at
* -40 C the kick stays partly on and feeds about 16 nA into bias_sink.
*
* sink bias kick, 2 uA while bias_sink is low
xkick0  kick     IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xkick1  kick     IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xkick2  kick     IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xkick3  kick     IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xkicks  kick     kick_en      bias_sink VSS  sg13_lv_nmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* kick_en falls once the 1u x 25u sense device outruns the 62 nA pull-up,
* a few tens of millivolts under the final bias_sink
xkickp  kick_en  IBIAS        VDD      VDD  sg13_lv_pmos w=0.5u l=8u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xkickn  kick_en  bias_sink    VSS      VSS  sg13_lv_nmos w=1u l=25u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* mirror pull-down, 2 uA while node mirror is within about 0.35 V of VDD
xpulls  pull_en  mirror       VDD      VDD  sg13_lv_pmos w=0.5u l=5u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpullp  pull_en  bias_out     VSS      VSS  sg13_lv_nmos w=0.6u l=8u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xpullw  pull     pull_en      mirror   VDD  sg13_lv_pmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpull0  pull     bias_out     VSS      VSS  sg13_lv_nmos w=10u l=4u as=4.8p ad=4.8p ps=20.96u pd=20.96u
xpull1  pull     bias_out     VSS      VSS  sg13_lv_nmos w=10u l=4u as=4.8p ad=4.8p ps=20.96u pd=20.96u
.ends husmo_ota
