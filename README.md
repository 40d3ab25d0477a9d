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
          20 uA reference sink
```

| Block | File | Function |
|---|---|---|
| husmo_ladder | cells/husmo_ladder.spice | 8-stage M-2M ladder, dummy ladders on stages 1 and 2, 2 x 2 composites on stages 1 to 3 |
| husmo_drivers | cells/husmo_drivers.spice | bit drivers, pull-ups on the VG rail |
| husmo_gatebias | cells/husmo_gatebias.spice | unit replica that sets VG, VG rail |
| husmo_dumpref | cells/husmo_dumpref.spice | dump potential, follows UT |
| husmo_ota | cells/husmo_ota.spice | folded-cascode OTA with common-source output stage |
| husmo_cascode | cells/husmo_cascode.spice | output cascode MC |
| husmo_bias | cells/husmo_bias.spice | specific-current bias reference with start-up |
| husmo | cells/husmo.spice | top level |

## 2 Results

Every figure below is from the schematic (no layout is drawn yet). Run A is
`bash .ci/run` (`signoff run signoff/husmo.toml`) on a clean clone of commit
"Sweep benches: 6-minute run limit", 2026-12-24. Run B is `signoff sim` of
the block benches at tt on the commit before it, whose bias chain is the
same. Corners
are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff,
1.32 V, 125 C).

| Figure | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| DNL, all 256 codes | within 0.7 LSB | 0.006 LSB | not finished | 0.034 LSB | A, linearity |
| Endpoint INL | within 1 LSB | 0.014 LSB | not finished | 0.037 LSB | A, linearity |
| Endpoint INL, 20 mismatch samples, worst | within 1 LSB | 0.38 LSB (samples 2 to 19) | not finished | | A, mismatch |
| Full-scale error, worst of supply, temperature and OUT | within 2 % | 0.011 % | 0.0013 % | 0.045 % | A, fullscale |
| SUM - DUMP, codes 1 to 255 | 100 uV or less | 26 uV | not finished | 61 uV | A, linearity |
| VC margin inside 0.1 V to VDD - 0.3 V | 0 or more | 206 mV | not finished | 89 mV | A, linearity |
| Midscale carry settling, worse direction | 1 us or less | 1.41 us (missed) | 1.90 us (missed) | 1.58 us (missed) | A, settling |
| IREF during the carry, lowest | 50 mV or more | 73.5 mV | 69.8 mV | 79.8 mV | A, settling |
| Loop phase margin, worst of 10 codes | 55 deg or more | | | 59.1 deg (worst corner) | A, loop |
| OTA open-loop gain | 70 dB or more | 82.7 dB | | 71.4 dB (worst corner) | A, ota |
| Drain-end I_REF/I_Dsat | 0.85 to 0.95 | 0.907 | | | B, gatebias |
| VG rail output resistance, recovery | 1.3 kOhm, 0.1 us | 931 Ohm, 0.060 us | | | B, gatebias |
| DUMP over a 0 to 20 uA load | 0.19 to 0.26 V | 0.219 to 0.232 V | | | B, dumpref |
| Bias core supply current | 6 uA or less | 2.47 uA | | | B, bias |
| Supply current, worst of codes 0, 128, 255 | 80 uA or less | 42.4 uA | | | A, supply |
| Function, 40 codes, worst settled error | 6.1 LSB | 0.022 LSB | | 0.121 LSB (worst corner) | A, function |
| Start-up after 1 us and 1 ms supply ramps | 50 us or less | | | 37.3 us (worst corner and ramp) | A, startup |

The slow_cold corner is not closed. Its whole-circuit DC sweep does not
finish within the 6-minute run limit, the midscale carry settles too slowly
at every corner, and a step from code 0 to a high code takes about 7 us to
recover (doc/failures.rst). All are listed in signoff/pending, with every row
that is not built yet.

## 3 Use

Two commands serve a fresh machine with the kit under PDK_ROOT. The first
runs the DAC at the typical corner and prints its figures, the second runs
every test and the sign-off.

```
make typical
make test
```

`make test` runs the pytest tests of the measurement code, then
`signoff run` on each configuration in signoff/, then prints
signoff/pending. `make bench BENCH=settling CORNER=slow_cold` runs one bench
at one corner, and `make tables` writes the gm/ID tables that the sizing
comments cite (build/gmid/).

The project needs these tools on the machine: ngspice with the kit's OSDI
models, the IHP SG13G2 kit under PDK_ROOT, Python 3.11 with the packages of
requirements.txt, and `signoff`, the sign-off command, which judges every
figure against the locked limits of signoff/husmo.limits.toml. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is listed in signoff/pending, which CI prints.

## 4 Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| benches/ | ngspice benches (benches/function.sp is written by scripts/function_deck.py) |
| husmo/ | corner headers, gm/ID tables, measurement code (measure.py, post.py) |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| tests/ | pytest tests, inputs in tests/cases/ |
| doc/ | design review record, design failures |
