* ==============================================================================
* husmo_ota.spice             Folded-cascode OTA driving the output cascode
* ==============================================================================
* Operating points are at tt with IBIAS = 1 uA; every bias current scales with
* IBIAS. gm/ID figures are from the project's tables at tt.
*
* Every bias node is a diode at a microampere or more against a few picofarads,
* and settles within 1 % in under 1 us after IBIAS steps on (ota bench,
* bias_settle_us). No node has a start-up helper, so the circuit has one DC
* state. Node mirror is a signal node and keeps its 14 pF: its pole-zero
* doublet near 100 kHz, well under the loop crossover, is what the loop's phase
* margin was set with, and it settles in 1.5 to 3 us.
*
* Input offset, worked by hand from device areas. A transistor group's VT
* sigma is A_VT/sqrt(WL) per side, referred to the input by its weight; a
* degenerated sink's weight is I_sink/(V_eff gm_pair), where V_eff is its
* resistor drop plus ID/gm. gm_pair = 29 uS per side.
*
*   group                area per side   sigma        weight   input sigma
*   input pair           840 um2         76 uV        1        107 uV
*   folded sinks         320 um2         218 uV       0.23     72 uV
*   sink resistors       1848 um2        0.035 %      -        20 uV
*   mirror               576 um2         92 uV        0.17     22 uV
*   cascodes             24 um2          796 uV       0.01     11 uV
*   beta, all groups                                           9 uV
*   total (sqrt 2 for the pair of sides included above)       133 uV
*
* A resistor's mismatch moves its sink current by I_sink sigma_R V_R/V_eff.
* A seeded mismatch run of the ota bench's nominal point at tt reads 148 uV
* over seeds 1 to 100, so the kit's draws run about 11 % above this table.

.subckt husmo_ota INP INN OUT KEEP IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias from IBIAS
* ------------------------------------------------------------------------------
* PMOS unit w=2u l=4u carries 0.5 uA; the diode takes the 1 uA IBIAS
xb0_0   IBIAS    IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xb0_1   IBIAS    IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 1.75 uA to the tail; the cascode bias branch adds 0.25 uA there, 2 uA in all
xtail0  tail     IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xtail1  tail     IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xtail2  tail     IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xtail3  tail     IBIAS        VDD      VDD  sg13_lv_pmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 1 uA to the sink diode, 0.25 uA to the cascode bias, 0.125 uA to the output
* sink diode
xbsink0 bias_sink IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xbsink1 bias_sink IBIAS        VDD      VDD  sg13_lv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xbcasc  bias_casc IBIAS        VDD      VDD  sg13_lv_pmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xbout   bias_out IBIAS        VDD      VDD  sg13_lv_pmos w=0.5u l=4u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* Sink diode in strong inversion, so that it sits about 0.19 V above the
* weakly inverted sinks and charges their gates at 1 uA. That difference is
* the sinks' degeneration drop, which the diode's W/L sets.
xdsink  bias_sink bias_sink    VSS      VSS  sg13_lv_nmos w=1.5u l=6u as=0.72p ad=0.72p ps=3.96u pd=3.96u
* The cascode bias is referred to the tail, so the fold nodes sit a few UT
* under the pair's sources at every corner and input level (0.47 V at tt,
* 0.52 V at slow_cold, 0.40 V at fast_hot). Fewer diode fingers lift the
* folds and squeeze the cascodes under node mirror at slow_cold; more lower
* them into the sink resistors' drop at fast_hot.
xdcasc  bias_casc bias_casc    tail     VSS  sg13_lv_nmos w=38.4u l=2u ng=4 as=9.216p ad=9.216p ps=42.24u pd=42.24u
* output sink diode, weak inversion so the output reaches 0.1 V
xdout   bias_out bias_out     VSS      VSS  sg13_lv_nmos w=1.25u l=4u as=0.6p ad=0.6p ps=3.46u pd=3.46u

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* 28 fingers of 10u x 3u per side in four devices, 840 um2, 1 uA per side at
* IC 0.05 (gm/ID 29). Fingers stay at 10 um, because the model's threshold
* rises with finger width beyond that. The n-well sits on VDD: its body
* effect lifts the tail by 0.1 to 0.15 V, which the fold nodes need at
* fast_hot. The input adds about 1.9 pF to SUM. A longer pair (L = 6u) cut
* the offset to 123 uV but cost 10 degrees of loop margin at fast_hot.
xm1_0   fold_p   INP          tail     VDD  sg13_lv_pmos w=70u l=3u ng=7 as=16.8p ad=16.8p ps=73.36u pd=73.36u
xm1_1   fold_p   INP          tail     VDD  sg13_lv_pmos w=70u l=3u ng=7 as=16.8p ad=16.8p ps=73.36u pd=73.36u
xm1_2   fold_p   INP          tail     VDD  sg13_lv_pmos w=70u l=3u ng=7 as=16.8p ad=16.8p ps=73.36u pd=73.36u
xm1_3   fold_p   INP          tail     VDD  sg13_lv_pmos w=70u l=3u ng=7 as=16.8p ad=16.8p ps=73.36u pd=73.36u
xm2_0   fold_n   INN          tail     VDD  sg13_lv_pmos w=70u l=3u ng=7 as=16.8p ad=16.8p ps=73.36u pd=73.36u
xm2_1   fold_n   INN          tail     VDD  sg13_lv_pmos w=70u l=3u ng=7 as=16.8p ad=16.8p ps=73.36u pd=73.36u
xm2_2   fold_n   INN          tail     VDD  sg13_lv_pmos w=70u l=3u ng=7 as=16.8p ad=16.8p ps=73.36u pd=73.36u
xm2_3   fold_n   INN          tail     VDD  sg13_lv_pmos w=70u l=3u ng=7 as=16.8p ad=16.8p ps=73.36u pd=73.36u

* ------------------------------------------------------------------------------
* Folded sinks
* ------------------------------------------------------------------------------
* 40u x 8u in weak inversion over 120 kOhm of rppd, 1.46 uA and a 0.17 V
* drop at tt. The resistor takes most of the matching: V_eff is 0.21 V
* against 0.05 V for a bare sink, so 320 um2 per side matches nearly as well
* as bare sinks of fifteen times the area. The drop grows to 0.22 V at ff and
* 125 C, where the fold nodes sit lowest at 1.08 V and leave the sinks 0.15 V.
* With 0.13 V across the sinks there, the loop margin at code 255 falls to
* 55 deg.
xm3     fold_p   bias_sink    src_p    VSS  sg13_lv_nmos w=40u l=8u ng=4 as=9.6p ad=9.6p ps=43.84u pd=43.84u
xr3a    src_p    deg_p        VSS      rppd w=2u l=462u
xr3b    deg_p    VSS          VSS      rppd w=2u l=462u
xm4     fold_n   bias_sink    src_n    VSS  sg13_lv_nmos w=40u l=8u ng=4 as=9.6p ad=9.6p ps=43.84u pd=43.84u
xr4a    src_n    deg_n        VSS      rppd w=2u l=462u
xr4b    deg_n    VSS          VSS      rppd w=2u l=462u

* ------------------------------------------------------------------------------
* Cascodes and mirror
* ------------------------------------------------------------------------------
* cascodes, 0.35 uA at tt; their current sets the fold pole
xm5     out1     bias_casc    fold_p   VSS  sg13_lv_nmos w=4u l=6u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xm6     mirror   bias_casc    fold_n   VSS  sg13_lv_nmos w=4u l=6u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* Mirror of five 4.8u x 24u fingers per side. Its 14 pF on node mirror puts
* the mirror pole near 100 kHz, so the pole-zero doublet it makes sits well
* under the loop crossover.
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
* Common source in three fingers. At OUT = 0.1 V and fast_hot the sink's
* drain conductance limits the gain, so more gm/ID here buys the last dB;
* out1 then sits within 20 mV of node mirror at every corner.
xm11_0  OUT      out1         VDD      VDD  sg13_lv_pmos w=3u l=1u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xm11_1  OUT      out1         VDD      VDD  sg13_lv_pmos w=3u l=1u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xm11_2  OUT      out1         VDD      VDD  sg13_lv_pmos w=3u l=1u as=1.44p ad=1.44p ps=6.96u pd=6.96u
* Sink, 18 times the output diode. L = 4u keeps bias_out at 0.6 pF; at
* L = 16u its 8 pF on the diode took 4 us to settle.
xm12_0  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=2.5u l=4u as=1.2p ad=1.2p ps=5.96u pd=5.96u
xm12_1  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=2.5u l=4u as=1.2p ad=1.2p ps=5.96u pd=5.96u
xm12_2  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=2.5u l=4u as=1.2p ad=1.2p ps=5.96u pd=5.96u
xm12_3  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=2.5u l=4u as=1.2p ad=1.2p ps=5.96u pd=5.96u
xm12_4  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=2.5u l=4u as=1.2p ad=1.2p ps=5.96u pd=5.96u
xm12_5  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=2.5u l=4u as=1.2p ad=1.2p ps=5.96u pd=5.96u
xm12_6  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=2.5u l=4u as=1.2p ad=1.2p ps=5.96u pd=5.96u
xm12_7  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=2.5u l=4u as=1.2p ad=1.2p ps=5.96u pd=5.96u
xm12_8  OUT      bias_out     VSS      VSS  sg13_lv_nmos w=2.5u l=4u as=1.2p ad=1.2p ps=5.96u pd=5.96u
* Miller compensation, Cc about 1.6 pF and Rz about 109 kOhm. Cc sets the
* loop crossover near 1.2 to 1.7 MHz at midscale; the zero of Rz, in the left
* half plane, returns the phase that the SUM pole takes, and raising Rz from
* 94 kOhm took the fast_hot margin from 54 to 62 degrees. Above the zero the
* OTA gain flattens near gm_pair Rz, a shelf near 0 dB at slow_cold and
* midscale. At 125 kOhm the whole circuit's first operating point in the
* start-up bench at slow_cold failed every homotopy, so Rz stays here.
xrz      out1     comp         VSS      rppd w=0.5u l=210u
xcc      comp     OUT          cap_cmim w=33u l=33u

* ------------------------------------------------------------------------------
* Keep-alive sink
* ------------------------------------------------------------------------------
* About 30 nA (0.4 LSB) from SUM, a fifth of the output sink diode. MC
* conducts at code 0 as well, the loop stays closed there, and every code
* reads 0.4 LSB high, which leaves the endpoint INL and DNL as they are.
xkeep   KEEP     bias_out     VSS      VSS  sg13_lv_nmos w=0.5u l=8u as=0.24p ad=0.24p ps=1.96u pd=1.96u
.ends husmo_ota
