# Husmo

Husmo is an 8-bit current-output bias and trim DAC for the 1.2 V core supply
of an IHP SG13G2 chip (1.08 V to 1.32 V, -40 C to 125 C). Its weights and
switches are one MOS current-division (M-2M) ladder of long-channel
sg13_lv_nmos units, after Bult and Geelen. The output sinks code/256 of a
20 uA reference from the next stage, a 2 pF node held between 0.5 V and
VDD - 0.1 V. Every figure is untrimmed.

The first two stages of the ladder carry dummy ladders. Each is an exact copy
of the ladder that follows its stage, with its own switches, in place of the
stage's output leg. Both branches of those stages then hold the same devices
at the same potentials, so the velocity-saturation error of their split
cancels (de Haan et al., "Analysis of a current mode MOST-only D-A converter",
section "Second order effects").

A code register in SystemVerilog (husmo_reg) holds the code for the DAC, and
a Python model of the ladder's errors and noise, built from one-stage block
runs at each corner, gives the linearity of 1000 mismatch samples. The
datasheet is doc/datasheet.rst.

## 1 Block diagram

Current flows from OUT and from the dump node down through the ladder into
IREF, where the reference sink draws 20 uA. An OTA holds SUM at the dump
potential through the output cascode MC.

```
 VDD ──┬──────────────────────┬──────────────────────┬────────────────┐
   husmo_bias            husmo_dumpref          husmo_gatebias ──► VG  │
   (specific-current     (UT-following           (unit replica at      │
    reference)            follower onto DUMP)      DUMP, VG rail)      │
                                                                       │
   OUT ◄── next stage (2 pF, 0.5 V to VDD - 0.1 V)                     │
    │                                                                  │
 husmo_cascode MC ◄── VC ── husmo_ota (folded cascode + CS stage)      │
    │                       senses SUM against DUMP                    │
   SUM ──────────┐                       ┌──────── DUMP                │
             husmo_ladder: 8 M-2M stages, dummy ladders on stages 1, 2 │
                 │   switch gates GS[7:0] GD[7:0] ◄── husmo_drivers ◄──┘
               IREF                                    ▲
                 │                                   B[7:0]
          20 uA reference sink                         │
                              CLK RST_N LOAD CODE ──► husmo_reg
```

The blocks and their areas are listed below. The drawn cells give the size of
their layout, and the others the estimate of `make area` (device footprints,
MOS doubled for wiring and wells, capacitors as drawn).

| Block | File | Function | Area (um2) |
|---|---|---|---|
| husmo_ladder | cells/husmo_ladder.spice | 8-stage M-2M ladder, dummy ladders on stages 1 and 2, 2 x 2 composites on stages 1 to 3 | 34,580 drawn (113.1 x 305.8 um) |
| husmo_drivers | cells/husmo_drivers.spice | two-inverter bit drivers, NMOS pass and PMOS pull-ups from the VG rail | 3,942 drawn (151.7 x 26.0 um) |
| husmo_gatebias | cells/husmo_gatebias.spice | unit replica that sets VG, VG rail with 67 pF | 47,176 estimated |
| husmo_dumpref | cells/husmo_dumpref.spice | dump potential, follows UT, flipped-voltage follower with a PMOS shunt | 6,346 estimated |
| husmo_ota | cells/husmo_ota.spice | folded-cascode OTA with degenerated sinks, common-source output stage and code-0 keep-alive sink | 15,327 estimated |
| husmo_cascode | cells/husmo_cascode.spice | output cascode MC with its feed-forward capacitor | 1,326 estimated |
| husmo_bias | cells/husmo_bias.spice | specific-current bias reference with start-up | 5,386 estimated |
| husmo | cells/husmo.spice | top level | 114,083 as the sum of the rows above, before the top-level wiring |
| husmo_reg | rtl/husmo_reg.sv | 8-bit code register, load strobe, asynchronous reset to 8'h80 | 722 of standard cells (stock flow, run H) |

The eight MIM capacitors of the VG rail (67 pF) take 45,000 um2, more than
the drawn ladder. No row asks for their area, so they are kept until the rail
is sized by need.

## 2 Results

The ladder and the drivers are drawn (doc/layout.png) and pass the kit's
KLayout DRC and netgen LVS in their own configurations, and every
whole-circuit bench simulates their capacitance-only extraction. The other
blocks are simulated from their schematics, and the model from one-stage
benches of the ladder's schematic stages that its own benches run at each
corner.

The figures below come from run H, which is `bash .ci/run` on a clean clone
of commit 101d133 with an empty HOME, 2026-12-25 (green, 25 min, SIGNOFF
OPEN for the whole circuit with its four planted faults caught, SIGNOFF PASS
for the drawn ladder and drivers). Run H repeats every figure of run G, the
same run on commit a3c7802 (27 min), to the printed digit, except those of
the function bench, which now loads its codes through the register. The
earlier runs named in doc/failures.rst are run A (`bash .ci/run` on a clean
clone of commit f995fbf), run B (`signoff sim` of every bench at the three
corners on commit 32146fa), run C (the dumpref bench on commit d66955e), run
D (the loop and rail benches with gmin stepped by a factor of 100 on the
circuits of commit 1405b7d) and run E (the dumpref, startup, rail, settling,
function and step benches on commit 029e634). Corners are tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 125 C). The table
gives every locked row and the project's own rows.

| Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| DNL, all 256 codes | within 0.7 LSB | 0.0040 LSB | not finished | 0.0311 LSB | extracted |
| Endpoint INL | within 1 LSB (stretch 0.5) | 0.0097 LSB | not finished | 0.0342 LSB | extracted |
| Endpoint INL, 20 mismatch samples, worst | within 1 LSB | 0.418 LSB (17 samples; 1 and 7 not finished, 11 at a false point, 3.68 LSB) | no sample finished | | extracted |
| Full-scale error, worst of supply, temperature and OUT | within 2 % | 0.169 % | 0.196 % | 0.146 % | extracted |
| Midscale carry settling, worse direction | 1 us or less | 0.48 us | 0.62 us | 0.68 us | extracted |
| Loop phase margin, worst of codes 0 to 255 | 55 deg or more | 71.8 deg | 77.2 deg | 58.3 deg | extracted |
| VG rail phase margin, worst of codes 0, 128, 255 | 55 deg or more | 64.0 deg | 67.4 deg | 60.1 deg | extracted |
| Supply current, worst of codes 0, 128, 255 | 80 uA or less | 46.9 uA | | | extracted |
| Start-up after 1 us and 1 ms ramps | 50 us or less | 8.1 us | 6.7 us | 37.7 us | extracted |
| Function, 40 codes every 2 us through the register, worst settled error | 6.1 LSB | 2.75 LSB | 1.60 LSB | 5.72 LSB | extracted, register as kit cells |
| SUM - DUMP, every code | 100 uV or less | 19 uV | not finished | 48 uV | extracted |
| VC margin inside 0.1 V to VDD - 0.3 V | 0 or more | 177 mV | not finished | 54 mV | extracted |
| IREF, DC, every code | 50 mV or more | 88.8 mV | not finished | 100.2 mV | extracted |
| IREF during the carry | 50 mV or more | 64.1 mV | 62.0 mV | 72.9 mV | extracted |
| Full-scale step settling, worse direction | 2 us or less | 2.47 us (missed) | 2.42 us (missed) | 2.52 us (missed) | extracted |
| Full-scale step overshoot | 25 % or less | 60.5 % (missed) | 59.6 % (missed) | about 60 % (missed) | extracted |
| IREF during the full-scale steps | 50 mV or more | 58.4 mV | 63.5 mV | 50.8 mV | extracted |
| IREF after the start-up ramp | 50 mV or more | 84.5 mV | 86.7 mV | 30.0 mV (missed) | extracted |
| Bit-7 drive edge, 10 to 90 % | 20 ns or less | 12.0 ns | 19.4 ns | 9.0 ns | extracted |
| Drain-end I_REF/I_Dsat | 0.85 to 0.95 | 0.907 | 0.919 | 0.888 | schematic |
| VG rail output resistance | 1300 Ohm or less | 931 Ohm | 932 Ohm | 1008 Ohm | schematic |
| VG recovery time constant | 0.1 us or less | 0.060 us | 0.072 us | 0.056 us | schematic |
| Gate-bias generator current | 25 uA or less | 12.4 uA | 9.4 uA | 16.8 uA | schematic |
| Dump follower current, codes 0 to 255 | 0.1 uA or more | 0.78 uA | 0.59 uA | 1.20 uA | schematic |
| Dump reference current at code 0 | 24 uA or less | 22.38 uA | 22.03 uA | 23.04 uA | schematic |
| Bias core current | 6 uA or less | 2.47 uA | 1.98 uA | 2.91 uA | schematic |
| OTA open-loop gain | 70 dB or more | 82.2 dB | 73.7 dB | 71.2 dB | schematic |
| OTA current | 14 uA or less | 10.6 uA | 8.9 uA | 13.3 uA | schematic |
| Ladder DNL alone, SUM held at DUMP | within 0.7 LSB | 0.0049 LSB | 0.0040 LSB | 0.0074 LSB | extracted, ladder configuration |
| Bit-7 edge of the drivers alone | 20 ns or less | 6.2 ns | 9.1 ns | 4.2 ns | extracted, drivers configuration |
| Worst-code INL, model against transistors | 0.2 LSB or less | 0.0013 LSB | | | model and extracted |
| INL shift at -3 and +3 mV SUM - DUMP, ngspice against the model, every code | 0.2 LSB or less | 0.0005 LSB | 0.0006 LSB | 0.0020 LSB | model and extracted ladder |
| Model mismatch samples within 1 LSB, of 1000 (stretch 99 %) | 99 % or more | 100 % | 100 % | 100 % | model |
| Model DNL, nominal | within 0.7 LSB | 0.0042 LSB | 0.0031 LSB | 0.0106 LSB | model |
| Model endpoint INL, nominal | within 1 LSB | 0.0110 LSB | 0.0038 LSB | 0.0246 LSB | model |
| Output noise at code 128, 10 Hz to 100 kHz (1 MHz) | | 0.0085 (0.203) LSB rms | 0.0061 (0.172) LSB rms | 0.0090 (0.329) LSB rms | estimate from .noise |
| Register testbench, failed checks over 2000 cycles | 0 | 0 | | | RTL and gate level |
| Register outputs unknown after reset | 0 | 0 | | | RTL and gate level |
| Register setup and hold slack at 50 MHz, slow and fast corners, 5 % derate | 0 ns or more | 14.74 ns, 0.061 ns | | | stock flow, routed |
| Register route violations | 0 | 0 | | | stock flow |

The slow_cold linearity sweep and the mismatch samples that run it do not
finish within their limits of 6 and 4 minutes, because nearly every code step there
needs ngspice's gmin stepping (doc/failures.rst 2.5). The full-scale step
misses its settling and overshoot rows, the start-up leaves IREF under 50 mV
for some microseconds at fast_hot while the OTA stalls. Each is listed in
signoff/pending with its figure.

At slow_cold some operating points of the loop and rail benches fail
plain Newton. In run A ngspice's transient fallback found them, and it
stopped on false points (SUM 1.5 mV under DUMP at code 128). The loop,
rail, startup, function and step benches now step gmin by a factor of 100,
which finds every point by gmin stepping alone (runs D and G). The worst
margins are unchanged, and linearity at tt agrees with and without the
option within 0.000002 LSB (doc/failures.rst 2.5).

An R and C extraction of the ladder alone, run once outside CI, gave INL of
0.044 LSB at slow_cold and 0.034 LSB at fast_hot, within 0.042 LSB of the
capacitance-only extraction (review R11). The same extraction in the whole
circuit ran into false operating points and gave no figure
(doc/failures.rst 3.4).

## 3 Use

Two commands serve a fresh machine with the kit under PDK_ROOT. The first
runs the DAC, its model and the register's testbench at the typical corner
and prints their figures, the second runs every test and the sign-off. Each
first installs the Python packages of requirements.txt with pip (`make deps`,
once, stamped in build/).

```
make typical
make test
```

`make test` runs the pytest tests of the measurement code, draws the ladder
and drivers (`make gds`, into build/gds/), measures LU.b and the wide-metal
spacing rules on them (`make rules`), then runs `signoff run` on each
configuration in signoff/ and prints signoff/pending.
`make bench BENCH=settling CORNER=slow_cold` runs one bench at one corner,
`make model CORNER=tt` runs the model's three benches at one corner,
`make logic`, `make reset` and `make flow` run the register's testbench,
reset test and stock flow into build/, `make plots` draws the datasheet's
curves from the run folders of the last sign-off, `make crossings` runs each block's shortest bench at the crossing corners
(doc/crossings.rst), `make area` prints the area estimates, and
`make tables` writes the gm/ID tables that the sizing comments cite
(build/gmid/).

The DAC takes a 20 uA reference into IREF, which must stay at 50 mV or more.
Code 0 is not zero: a keep-alive sink in the OTA holds MC on, so that the
loop stays closed, and adds 0.40 LSB at tt, 0.47 LSB at slow_cold and 0.45 LSB at fast_hot (step bench, run H) to every code. Endpoint INL and DNL
do not see it. The output node may sit anywhere from 0.5 V to VDD - 0.1 V.

The project needs these tools on the machine: ngspice with the kit's OSDI
models, the IHP SG13G2 kit under PDK_ROOT, KLayout, Magic and netgen, Icarus
Verilog, Yosys, OpenROAD with the OpenROAD flow scripts at FLOW_HOME (default
/opt/orfs/flow), Python 3.11 with the packages of requirements.txt, and
`signoff`, the sign-off
command, which judges every figure against the locked limits of
signoff/husmo.limits.toml. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is listed in
signoff/pending, which CI prints.

## 4 Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per analog block, and the register's kit-cell netlist (cells/husmo_reg.spice, written by scripts/reg_netlist.py) |
| rtl/ | the code register in SystemVerilog |
| benches/ | ngspice benches (benches/function.sp is written by scripts/function_deck.py), the model's block decks (benches/model/), the register's Icarus testbench and reset test (benches/logic/) |
| flow/ | the register's stock OpenROAD flow: script, configuration, constraints |
| husmo/ | corner headers, gm/ID tables, measurement code (measure.py, post.py), the model (model.py) with its block runs and benches (blocks.py, model_bench.py), the register's benches (logic.py) and flow reports (flow.py) |
| scripts/ | layout of the ladder and drivers (layout.py), its rule checks (rules.py) and picture (layout_png.py), area estimate, datasheet plots (plots.py), register netlist (reg_netlist.py) |
| signoff/ | sign-off configurations (whole circuit, drawn ladder, drawn drivers), the locked limits, the pending list |
| crossings/ | configuration of the crossing corners, run outside CI |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plots, design review record, design failures, crossing corners, layout picture |
