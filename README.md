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
| husmo_ota | cells/husmo_ota.spice | folded-cascode OTA with degenerated sinks, common-source output stage and code-0 keep-alive sink | 14,874 estimated |
| husmo_cascode | cells/husmo_cascode.spice | output cascode MC with its feed-forward capacitor | 1,326 estimated |
| husmo_bias | cells/husmo_bias.spice | specific-current bias reference with start-up | 5,386 estimated |
| husmo | cells/husmo.spice | top level | 113,630 as the sum of the rows above, before the top-level wiring |
| husmo_reg | rtl/husmo_reg.sv | 8-bit code register, load strobe, asynchronous reset to 8'h80 | 722 of standard cells (stock flow, run M) |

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

The figures below come from run M, which is `bash .ci/run` on a clean clone
of commit f352a22 with an empty HOME, 2026-12-26 (22 min, green, SIGNOFF
OPEN for the whole circuit with its four planted faults caught, SIGNOFF
PASS for the drawn ladder and drivers with the ladder's planted fault
caught). The loop margin at the crossing corners comes from run L, the loop
bench of crossings/husmo_crossings.toml at every crossing on the circuits
of commit f352a22 (doc/crossings.rst). The earlier runs named in
doc/failures.rst are run A (`bash .ci/run` on a clean clone of commit
f995fbf), run B (`signoff sim` of every bench at the three corners on
commit 32146fa), run C (the dumpref bench on commit d66955e), run D (the
loop and rail benches with gmin stepped by a factor of 100 on the circuits
of commit 1405b7d), run E (the dumpref, startup, rail, settling, function
and step benches on commit 029e634), run G (`bash .ci/run` on commit
a3c7802), run H (the same on commit 101d133), run I (the same on commit
5fc06de) and run N (the loop bench of crossings/husmo_crossings.toml at
every crossing on commit eb138b7). Corners are tt (1.2 V, 27 C), slow_cold
(ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 125 C). The table gives every
locked row and the project's own rows.

| Figure | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| DNL, all 256 codes | within 0.7 LSB | 0.0042 LSB | 0.0207 LSB (staircase) | 0.0105 LSB | extracted |
| Endpoint INL | within 1 LSB (stretch 0.5) | 0.0041 LSB | 0.0379 LSB (staircase) | 0.0233 LSB | extracted |
| Endpoint INL, 20 mismatch samples, worst | within 1 LSB | 0.381 LSB (all 20 samples) | 0.633 LSB (all 20 samples) | | extracted |
| Full-scale error, worst of supply, temperature and OUT | within 2 % | 0.221 % | 0.188 % | 0.272 % | extracted |
| Midscale carry settling, worse direction | 1 us or less | 0.60 us | 0.62 us | 0.59 us | extracted |
| Loop phase margin, worst of codes 0 to 255 | 55 deg or more | 72.7 deg | 79.0 deg | 60.7 deg | extracted |
| VG rail phase margin, worst of codes 0, 128, 255 | 55 deg or more | 64.7 deg | 68.9 deg | 61.7 deg | extracted |
| Supply current, worst of codes 0, 128, 255 | 80 uA or less | 46.1 uA | | | extracted |
| Start-up after 1 us and 1 ms ramps | 50 us or less | 17.8 us | 15.9 us | 10.4 us | extracted |
| Function, 40 codes every 2 us through the register, worst settled error | 6.1 LSB | 3.84 LSB | 1.58 LSB | 5.02 LSB | extracted, register as kit cells |
| SUM - DUMP, every code | 100 uV or less | 6.7 uV | 74.2 uV | 51.6 uV | extracted |
| VC margin inside 0.1 V to VDD - 0.3 V | 0 or more | 184 mV | 230 mV | 87 mV | extracted |
| IREF, DC, every code | 50 mV or more | 97.3 mV | 84.4 mV | 119.1 mV | extracted |
| IREF during the carry | 50 mV or more | 76.4 mV | 64.4 mV | 95.2 mV | extracted |
| Midscale carry glitch, beyond the band from initial to final value | 8 LSB or less | 19.8 LSB (missed) | 11.7 LSB (missed) | 24.3 LSB (missed) | extracted |
| Bit-7 drive edge during the carry, 10 to 90 % | 20 ns or less | 8.0 ns | 10.0 ns | 12.0 ns | extracted |
| Full-scale steps, settled to 0.5 LSB 2 us after each edge | 2 us or less | not settled (missed) | not settled (missed) | not settled (missed) | extracted |
| Full-scale steps, excursion beyond the band from initial to final value | 25 % or less | 37.5 % (missed) | 26.9 % (missed) | 57.9 % (missed) | extracted |
| IREF during the full-scale steps | 50 mV or more | 62.1 mV | 52.0 mV | 39.7 mV (missed) | extracted |
| VC after the 255 to 0 step | 100 mV or more | 101.3 mV | 215.2 mV | 3.1 mV (missed) | extracted |
| Bit-7 gate edges in the full-scale steps, 10 to 90 % | 20 ns or less | 63.1 ns (missed) | 44.5 ns (missed) | 71.2 ns (missed) | extracted |
| Bit-7 rise over fall in the full-scale steps | 2 or less | 7.85 (missed) | 6.10 (missed) | 5.77 (missed) | extracted |
| IREF after the start-up ramps | 50 mV or more | 79.0 mV | 73.9 mV | 101.2 mV | extracted |
| Drain-end I_REF/I_Dsat | 0.85 to 0.95 | 0.907 | 0.919 | 0.888 | schematic |
| VG rail output resistance | 1300 Ohm or less | 965 Ohm | 964 Ohm | 1046 Ohm | schematic |
| VG recovery time constant | 0.1 us or less | 0.058 us | 0.092 us | 0.054 us | schematic |
| Gate-bias generator current | 25 uA or less | 12.4 uA | 9.4 uA | 16.8 uA | schematic |
| DUMP over a 0 to 25 uA dump load | 10 mV or less | 5.5 mV | 4.7 mV | 6.5 mV | schematic |
| DUMP output resistance, least over 0 to 25 uA | 1 Ohm or more | 102 Ohm | 90 Ohm | 118 Ohm | schematic |
| Dump loop phase margin, worst over 0 to 25 uA | 55 deg or more | 57.8 deg | 56.7 deg | 58.8 deg | schematic |
| Dump follower current | 0.1 uA or more | 0.47 uA | 0.37 uA | 0.73 uA | schematic |
| Dump reference current at code 0 | 24 uA or less | 22.53 uA | 22.05 uA | 23.37 uA | schematic |
| Bias core current | 6 uA or less | 2.47 uA | 1.98 uA | 2.91 uA | schematic |
| OTA open-loop gain | 70 dB or more | 82.7 dB | 73.8 dB | 71.8 dB | schematic |
| OTA current | 14 uA or less | 9.86 uA | 8.03 uA | 12.85 uA | schematic |
| OTA bias settling | 1 us or less | 0.70 us | 0.55 us | 0.92 us | schematic |
| Ladder DNL alone, SUM held at DUMP | within 0.7 LSB | 0.0049 LSB | 0.0040 LSB | 0.0074 LSB | extracted, ladder configuration |
| Bit-7 edge of the drivers alone | 20 ns or less | 6.3 ns | 6.7 ns | 9.3 ns | extracted, drivers configuration |
| Worst-code INL, model against transistors | 0.2 LSB or less | 0.0008 LSB | | | model and extracted |
| INL shift at -3 and +3 mV SUM - DUMP, ngspice against the model, every code | 0.2 LSB or less | 0.0005 LSB | 0.0006 LSB | 0.0018 LSB | model and extracted ladder |
| Model mismatch samples within 1 LSB, of 1000 (stretch 99 %) | 99 % or more | 100 % | 100 % | 100 % | model |
| Model DNL, nominal | within 0.7 LSB | 0.0039 LSB | 0.0090 LSB | 0.0105 LSB | model |
| Model endpoint INL, nominal | within 1 LSB | 0.0034 LSB | 0.0161 LSB | 0.0242 LSB | model |
| Output noise at code 128, 10 Hz to 100 kHz (1 MHz) | | 0.0079 (0.179) LSB rms | 0.0070 (0.135) LSB rms | 0.0078 (0.269) LSB rms | estimate from .noise |
| Register testbench, failed checks over 2000 cycles | 0 | 0 | | | RTL and gate level |
| Register outputs unknown after reset | 0 | 0 | | | RTL and gate level |
| Register setup and hold slack at 50 MHz, slow and fast corners, 5 % derate | 0 ns or more | 14.74 ns, 0.061 ns | | | stock flow, routed |
| Register route violations | 0 | 0 | | | stock flow |

At slow_cold the linearity comes from a transient staircase that holds each
code for 2 us (6 us under code 16 and after steps that flip six bits or
more) and reads it at the end of the hold, because nearly every code step of
the DC sweep there needs gmin stepping. At tt the staircase agrees with the
DC sweep within 0.0062 LSB at every code (doc/failures.rst 2.13). The
mismatch samples take the staircase at both corners. It starts from the
operating point at code 255, or from a supply ramp where that run fails in
ngspice (in run M every sample started from the operating point). No
figure in the table comes from ngspice's transient fallback. SUM - DUMP in the mismatch samples is the OTA's random
offset, about constant over the codes (up to 0.72 mV in the samples of run
M), which the INL figures include.

Outside the three corners the loop margin is lowest at ff, 1.08 V, 125 C,
where it reads 58.83 deg at code 255 with OUT at VDD - 0.1 V (run L,
extracted core, doc/crossings.rst).

The full-scale steps miss their settling, excursion and edge rows at every
corner, and VC and IREF at fast_hot, and the carry glitch misses at every
corner. At fast_hot DUMP rises about 110 mV when the dump load is released
and takes about 1 us to return, VG follows it through the gate-bias replica, and at
fast_hot VC falls to ground after the step to code 0 (doc/failures.rst
2.11, 2.15, 2.16). Each is listed in signoff/pending with its figure.

At slow_cold some operating points of the loop and rail benches fail
plain Newton. In run A ngspice's transient fallback found them, and it
stopped on false points (SUM 1.5 mV under DUMP at code 128). The loop,
rail, startup, function and step benches step gmin by a factor of 100,
which finds every point by gmin stepping alone (runs D and G). husmo.sweep
and the model's block runs reject a transient fallback as a failure.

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
loop stays closed, and adds 0.56 LSB at tt, 0.39 LSB at slow_cold and 0.84 LSB
at fast_hot (linearity bench, run M) to every code. Endpoint INL and DNL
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
