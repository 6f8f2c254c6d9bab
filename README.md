# Atrivo

Atrivo is a second-order switched-capacitor delta-sigma modulator IP on IHP SG13G2 for the receive channel of a
wearable cardiac patch, where it digitizes tissue bio-impedance and body sound. It is fully differential with a
1-bit quantizer and an oversampling ratio of 64, and runs from 1.2 V. Fast mode is clocked at 16 MHz for a
125 kHz band, and slow mode at 2 MHz for a 15.6 kHz band with the amplifier bias cut to a quarter. The target is
70 dB SNDR at -6 dBFS in both modes.

The loop is a cascade of two delaying integrators with distributed feedback and a resonator that places the
noise-transfer zeros in band:

    x1[n+1] = x1[n] + a1 (u[n] - v[n]) - g x2[n]     a1 = Cs1/Ci1 = 1/4, g = Cg/Ci1 = 0.0013
    x2[n+1] = x2[n] + b2 x1[n] - c2 v[n]            b2 = Cs2/Ci2 = 1/2, c2 = Cd2/Ci2 = 1/4
    v[n]    = sign(x2[n])

Both integrators use current-mirror OTAs whose NMOS mirrors are frequency-dependent current mirrors: an rppd
resistor from drain to gate of each diode device and a crossed MIM feedforward capacitor carry the
high-frequency current around the mirror. OTA2 also carries a weak-inversion cross-coupled pair on its
outputs, which raises its gain near zero output and narrows the resonator's dead band. A real-number model in
SystemVerilog, fed at each corner by simulations of the transistor blocks, gives the SNDR, and a sinc3
decimator by 16 turns the bitstream into 13-bit words.

```
             p1d          p1            p2 (top)                  p1d                   p2 fall
 VINP/N ---[TG]--+                                  x1 -----[TG]--+
                 +== Cs1 ==+--[N]-- VCMI                          +== Cs2 ==+
 VREFP/N --[DAC]-+  (p2d)  +--[N]--(OTA1)-- x1      VREFP/N-[DAC]-== Cd2 ===+--(OTA2)-- x2 --> COMPARATOR --> BS
          x2 --[Cg, p1/p2]-+  Ci1 across OTA1, CMFB on its outputs            Ci2, CMFB          (StrongARM + SR)
 CLK --> CLOCKGEN --> p1 p1d p2 p2d (+ complements), comparator clock           DACDRV <-- D, p2d
 MODE --> BIAS --> OTA currents, VCMI (0.30 V), VCMO (VDD/2)
```

## Signals

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | | 1.08 to 1.32 V |
| CLK | in | VDD | 16 MHz (fast) or 2 MHz (slow), 50 % duty |
| MODE | in | VDD | 1 = fast, 0 = slow; changed only with the clock |
| VINP, VINN | in | analog | common mode 0.60 V, full scale +-0.5 V differential |
| VREFP, VREFN | in | analog | 0.85 V and 0.35 V |
| BS | out | VDD | bitstream, 1 = +full scale, valid from p1 to the next p2 fall |

## Key parameters

Every figure below comes from the CI run of 2026-12-25 on commit 9603ccf (`.ci/run` in a fresh clone with an
empty HOME; `signoff run` on each configuration in `signoff/`, per-corner values in
`build/signoff/atrivo/spec/values.csv`) unless the run column names another. The CI run of d0143f7, whose
drawing scripts give the same GDS shapes, gave the same value in every row. The view column says what was
simulated. "drawn" means that OTA1, OTA2, int1, int2 and the comparator are simulated from their extracted
netlists (Magic's extraction with the parallel fingers merged, every parasitic capacitor kept) while the
clock generator, the bias and the DAC drivers are schematics (SG13G2 devices with junction areas and
estimated wire loads), with the routes between cells as wire estimates. "schematic" means that the bench
holds no drawn cell. Min and max are over the four corners tt, ss_cold, ss_hot and ff_hot; typ is tt.

| Parameter | Limit | Min | Typ | Max | Unit | View | Run |
|---|---|---|---|---|---|---|---|
| SNDR, fast mode, -6 dBFS tone at 36.4 kHz | >= 70 | 70.66 | 71.05 | 71.54 | dB | model (drawn) | sndr_fast |
| SNDR, slow mode, -6 dBFS tone at 4.6 kHz | >= 70 | 71.08 | 71.24 | 71.73 | dB | model (drawn) | sndr_slow |
| SFDR, fast mode (stretch) | >= 80 | 83.54 | 86.12 | 86.50 | dB | model (drawn) | sndr_fast |
| Model against transistors, largest bitstream mean difference at DC 0, +0.3, -0.5 FS | <= 0.03 | | 0.0000 | | FS | model and drawn | agree, tt only |
| Peak SNDR / dynamic range / overload level, fast | | | 71.50 at -4 dBFS / 76.9 / -1.8 dBFS | | dB | model (extracted OTA1 only) | `make sndr`, tt, before drawing (design notes) |
| Peak SNDR / dynamic range / overload level, slow | | | 71.57 at -4 dBFS / 77.0 / -1.8 dBFS | | dB | model (extracted OTA1 only) | `make sndr`, tt, before drawing (design notes) |
| OTA1 phase margin, fast (lowest OTA1 loop) | >= 60 | 84.75 | 86.81 | 92.44 | deg | drawn | pm_fast |
| OTA1 phase margin, slow | >= 60 | 81.59 | 83.21 | 87.32 | deg | drawn | pm_slow |
| Settling, 0.3 V step to 0.5 %, fast | <= 25 | 12.44 | 12.89 | 22.08 | ns | drawn | settle_fast |
| OTA1 DC gain over +-0.5 V | >= 35 | 40.39 | 42.56 | 43.74 | dB | drawn | ota1_gain |
| Power, fast mode | <= 1.6 | | 0.777 | | mW | drawn | main_fast, tt only |
| Power, slow mode | <= 0.5 | | 0.209 | | mW | drawn | main_slow, tt only |
| Bitstream mean error, fast, DC -0.5 FS | <= 0.03 | 0.00033 | 0.00037 | 0.00041 | FS | drawn | main_fast |
| Bitstream mean error, slow, DC +0.3 FS | <= 0.03 | | 0.000031 | | FS | drawn | main_slow, tt only |
| OTA2 phase margin, lowest loop, both modes | >= 45 | 82.40 | 83.30 | 86.41 | deg | drawn | stability |
| OTA1 common-mode loop phase margin | >= 45 | 82.39 | 86.93 | 88.14 | deg | drawn | stability |
| OTA2 common-mode loop phase margin | >= 45 | 84.32 | 85.58 | 86.48 | deg | drawn | stability |
| OTA2 boost near zero output, worse mode | <= 12 | 6.53 | 8.62 | 9.02 | dB | drawn (OTA2) | ota2_gain |
| Bias start-up, worst of six cases | <= 20 | 1.03 | 1.52 | 2.53 | us | schematic | bias_start |
| OTA1 offset, mean -/+ three sigma of 20 mismatch samples | +-15 | -2.44 | | +2.70 | mV | drawn (OTA1) | ota1_offset, tt |
| Comparator offset, mean -/+ three sigma of 20 samples, untrimmed | +-50 | -17.1 | | +22.5 | mV | drawn (comparator) | comparator_offset, tt |
| Comparator input noise (estimate from `.noise`) | <= 1000 | 312 | 383 | 465 | uV rms | drawn (comparator) | comparator_noise |
| Loop coefficient a1 (0.25) | 0.24 to 0.26 | 0.2460 | 0.2466 | 0.2471 | | drawn | coefficients |
| Resonator coefficient g (0.0013) | 0.000975 to 0.001625 | 0.001302 | 0.001302 | 0.001319 | | drawn | coefficients |
| Loop coefficient b2 (0.5) | 0.47 to 0.53 | 0.4891 | 0.4893 | 0.4912 | | drawn | coefficients |
| Loop coefficient c2 (0.25) | 0.235 to 0.265 | 0.2449 | 0.2455 | 0.2459 | | drawn | coefficients |
| Cs1 p2 path R x C, to VREFP / VREFN | <= 1 | 0.28 / 0.20 | 0.34 / 0.26 | 0.50 / 0.55 | ns | schematic (switch subcircuits alone) | switches |
| Input switch Ron spread, 0.35 to 0.85 V | <= 0.8 | 0.09 | 0.23 | 0.64 | kOhm | schematic (switch subcircuit alone) | switches |
| Cs2 sample error, differential | <= 1 | 0.087 | 0.156 | 0.156 | mV | drawn | main_fast |
| Comparator decision, 1 mV | <= 5 | 0.59 | 0.91 | 1.98 | ns | drawn (comparator) | comparator |
| Clock non-overlap | >= 0.3 | 0.50 | 0.64 | 0.98 | ns | schematic | clockgen |
| Clock time lost a half period | <= 3 | 0.54 | 0.69 | 1.05 | ns | schematic | clockgen |
| Resonator dead band, fast / slow, every noise source on (not met) | <= 0.0001 | | 0.0002 / 0.0002 | | FS | model (drawn) | sndr_fast, sndr_slow, tt |
| x1 peak at -6 dBFS | <= 1 | | 0.68 | | FS | model (drawn) | sndr_fast, tt |
| Model bitstream, Verilator against Icarus over 2^16 points: bits that differ | 0 | | 0 | | | model | sndr_fast, tt |
| Decimator against its 46-tap reference and typed-in runs: mismatched words | 0 | | 0 | | | RTL | decim_bench (no corner) |
| Decimator outputs unknown after reset (Icarus) | 0 | | 0 | | | RTL | decim_bench (no corner) |
| Decimator setup / hold slack, slow and fast corners, 5 % derate | >= 0 | | 23.08 / 0.121 | | ns | routed | decim_flow (no corner) |
| Decimator DRC, antenna and unrouted violations | 0 | | 0 | | | routed | decim_flow (no corner) |

The drawn cells each have a row of their own at tt in their configuration:

| Row | Limit | Value | Unit | View | Run |
|---|---|---|---|---|---|
| OTA1 alone, settling to 0.5 %, fast (at every corner) | <= 25 | 10.55 (tt), 13.93 (ss_cold), 15.65 (ss_hot), 13.62 (ff_hot) | ns | extracted OTA1 | ota1_settle (`signoff/ota1.toml`) |
| OTA2 alone, settling to 0.5 %, fast | <= 25 | 14.04 | ns | extracted OTA2 | ota2_settle (`signoff/ota2.toml`) |
| int1 alone, a1 / g | 0.24 to 0.26 / 0.000975 to 0.001625 | 0.2466 / 0.001303 | | extracted int1, other blocks schematic | int1_a1, int1_g (`signoff/int1.toml`) |
| int2 alone, b2 / c2 | 0.47 to 0.53 / 0.235 to 0.265 | 0.4890 / 0.2454 | | extracted int2, other blocks schematic | int2_b2, int2_c2 (`signoff/int2.toml`) |
| Comparator alone, decision for 1 mV | <= 5 | 0.906 | ns | extracted comparator | comparator_decision (`signoff/comparator.toml`) |
| LU.b by area, markers, each drawn cell | <= 0 | 0 | | layout | lu_b (each cell's configuration, no corner) |

Figures from other runs, kept from before the network, OTA2 and the comparator were drawn (model or OTA1
extracted only), are in the design notes: the mismatch run of the whole modulator (`make mc`), the FDCM
comparison (`make fdcm`), the figure of merit (`make datasheet`) and the ideal loop (`python3
model/ideal_loop.py`).

![x1, x2 and BS of the whole modulator in fast mode at tt](doc/main_fast_tt.png)

The plot shows both integrator outputs and the bitstream of the main_fast record at tt in the CI run of
9603ccf (drawn cells extracted, DC -0.5 FS): x1 stays within +-0.25 V and x2 within +-0.2 V, and BS is high
one cycle in four. It is generated by `python3 doc/plots.py build/signoff/atrivo/spec/main_fast/tt` after a
run.

The design notes (`doc/design_notes.rst`) hold the block figures, the drawn cells with their figures
schematic against extracted, the crossings of supply, temperature and passives, the mismatch runs, the
real-number model, the decimator, the CI time of each bench, and every design failure with its cause and
fix. Still open, as listed in `signoff/pending`: the dead band of 0.0002 FS against its 0.0001 FS target,
the SNDR budget of 71.5 dB (70.66 dB at the worst corner, the 70 dB limit is met), the 19 ns settling target
at ss_cold (22.08 ns, the 25 ns limit is met), the stability bench's fixtures at ff, 1.32 V, -20 C, the power
budget targets, and the parts not built yet: power-down, the drawings of the clock generator, the bias and
the DAC drivers, the top cell, and the datasheet on the drawn cells.

## Layout

| OTA1 with its CMFB | OTA2 with its CMFB | Comparator |
|---|---|---|
| ![OTA1 layout](doc/ota1_layout.png) | ![OTA2 layout](doc/ota2_layout.png) | ![Comparator layout](doc/comparator_layout.png) |

| First integrator network (int1) | Second integrator network (int2) |
|---|---|
| ![int1 layout](doc/int1_layout.png) | ![int2 layout](doc/int2_layout.png) |

Five leaf cells are drawn from the kit's PCells by short klayout.db scripts (`make layout`), each with its
own configuration of kind analog (`signoff/CELL.toml`: the kit's DRC with its main and extra rules, Netgen
LVS, Magic extraction, our LU.b script and one row on the cell alone at tt):

| Cell | Script | Size (um) | Area (um2) | Placement |
|---|---|---|---|---|
| ota1 | `layout/ota.py -rd cell=ota1` | 80.5 x 74 | 5962 | input pair in one common-centroid row with dummies, bleed rows NB1 NB2 NB2 NB1, mirrors and feedforward MIMs on the pair's axis, CMFB mirrored |
| ota2 | `layout/ota.py -rd cell=ota2` | 80.5 x 74 | 5962 | OTA1's floor plan with OTA2's sizes, and the cross-coupled pair beside its six-device tail |
| int1 | `layout/int1.py` | 210.3 x 165.3 | 34770 | 7 x 4 array of 25.8 um units, each Cs1 at the centre of its four Ci1 units, p and n rows mirrored inside a dummy ring; each Cg beside the top plate that it feeds |
| int2 | `layout/int2.py` | 148.2 x 80.8 | 11975 | 12.8 um units, Cs2 between its two Ci2 units and Cd2 under it, in a dummy frame, p and n mirrored |
| comparator | `layout/comparator.py` | 49.0 x 32.9 | 1612 | input pair A B, tail, B A with dummies; latch, reset devices and SR latch mirrored about the pair's axis |

The five cells cover 60,280 um2. The clock generator, the bias and the DAC drivers are still schematics with
estimated wire loads, and the top cell does not place the cells yet, so the routes between them are wire
estimates in `ip/scint.sp`. Every bench that holds a drawn cell simulates its extracted netlist with the
parallel fingers merged into one instance and every parasitic capacitor of Magic's netlist kept
(`layout/merge.py`, run by `make layout`), which halves the CPU time of a whole-modulator record against
Magic's one-device-a-finger netlist.

Two latch-up and spacing rules of the specification are covered as follows:

- LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) is measured by our own
  `layout/lu_b.py`, by area: N+ active in the p-well minus the ties grown by 20 um must leave nothing (row
  lu_b, at most 0 markers, in each cell's configuration). The kit's deck flags only an N+ area that no grown
  tie touches at all, so a long multi-finger device tied near one end passes it; the planted fault
  `bleed_ties_ends_only` in OTA1 is such a case.
- The wide-line spacings (M1.e, M1.f, Mn.e, Mn.f and the TopMetal2 rules) are measured by the kit's DRC deck
  that each cell's configuration runs, because that deck words them as the specification does.

## Status

| View | State |
|---|---|
| Schematic | every block as SG13G2 transistors, rppd and cap_cmim, with junction areas; the clock generator, bias and DAC drivers carry estimated wire loads, and `ip/scint.sp` carries the estimates of the routes between cells |
| Schematic simulation | each drawn cell's schematic is run by hand with `--schematic` (design notes); CI simulates the drawn cells extracted |
| Layout | OTA1, OTA2, int1, int2 and the comparator drawn (Layout section above); clock generator, bias, DAC drivers and the top cell not drawn (listed in `signoff/pending`) |
| DRC, LVS, extraction | the kit's DRC with its main and extra rules, Netgen LVS and Magic extraction of each drawn cell in `signoff run signoff/CELL.toml`, in CI |
| Extracted simulation | every bench that holds a drawn cell simulates its merged extracted netlist, at the four corners of the specification, in CI |
| Latch-up rule LU.b by area | `layout/lu_b.py`, row lu_b in each drawn cell's configuration, with a planted layout fault in OTA1, in CI |
| Crossings of supply, temperature and passives | run once outside CI for each block's shortest bench and the stability bench before drawing (design notes); the stability bench gives no figure at ff, 1.32 V, -20 C (pending) |
| Mismatch | OTA1 and comparator offset rows over 20 samples in CI; `make mc` over the whole modulator run once outside CI before drawing (design notes) |
| Real-number model | `model/atrivo_model.sv` in Verilator and Icarus, fed at every corner and mode by block decks on the drawn cells (sndr_fast, sndr_slow), compared with the transistors at tt (agree), in CI |
| Decimator | sinc3 by 16 in SystemVerilog (`rtl/`), its bench in Icarus and Verilator around the model (`tb/`), and the stock OpenROAD flow at the slow and fast corners (`flow/`), rows `decim_` in CI (design notes) |
| Power-down | not built (pending) |
| Datasheet | `doc/datasheet.rst` with its plots, generated by `make datasheet` from the CI run before the network, OTA2 and the comparator were drawn; not regenerated since (pending) |

## Use

Two commands do everything on a fresh machine with the tools below:

    make typ          # whole modulator on transistors at tt, 200 cycles at DC 0, +0.3 and -0.5 FS (MODE=slow for slow mode)
    make test         # measurement tests, then signoff run on every configuration in signoff/

`make typ` first draws the five drawn cells (`make layout`) and simulates their extracted netlists. `.ci/run` installs what is
missing and calls `make test`. Other targets:

    make layout       # draws the five cells into build/layout/ and doc/*_layout.png, extracts them and merges their fingers into build/merged/
    make extract      # make layout, then the whole modulator at tt on the extracted cells
    make corners      # whole modulator at the four corners
    make mc           # whole modulator at DC 0, +0.3, -0.5 FS over 5 mismatch samples (MC_SAMPLES, MC_JOBS), then OTA1's offset over 20
    make switches     # switch bench at ss_cold
    make sndr         # model at tt, both modes: SNDR, SFDR, spectrum and SNDR against level into build/sndr (MODE=slow for one mode)
    make decim        # decimator bench in Icarus and Verilator, then its OpenROAD flow
    make fdcm         # frequency-dependent against plain mirrors, into build/fdcm
    make datasheet    # doc/datasheet.rst and its plots from the last sign-off run, make sndr and make fdcm

`make datasheet` reads the report of the last `signoff run signoff/atrivo.toml` (REPORT names another folder)
and stops if there is none. The datasheet in `doc/datasheet.rst` was generated from the CI run of 2026-12-25
in a fresh clone, after `make sndr` there.

The project needs these tools: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the kit's
PCells, Magic, Netgen, Python 3.11 with NumPy and pytest, GNU make, Icarus Verilog, Verilator with g++, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the sign-off command that judges every row of the specification. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (int1 and int2 with their switch and unit-capacitor subcircuits), and the network wrapper `scint` and top cell that decks include |
| `benches/` | ngspice decks, one a bench |
| `meas/` | Python measurement code run after the benches (bitstream mean, settling, spectrum), and the worst-corner selection of a sign-off run |
| `layout/` | the drawing scripts of the five drawn cells and their shared primitives (`draw.py`), the finger merge of Magic's netlists (`merge.py`), the Cg coupling report (`coupling.py`), and our own LU.b check |
| `model/` | the real-number model, the scripts that feed it from the block decks (sndr, agree, sweep), and the ideal loop that sized the capacitors |
| `rtl/` | the sinc3 decimator |
| `tb/` | the decimator's testbench and the script that runs it in both simulators |
| `flow/` | the decimator's OpenROAD flow script, its configuration, constraints and report hook |
| `tests/` | measurement tests with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the modulator, and each drawn cell alone with its layout), the specification's locked limits, and the pending list |
| `doc/` | design review, design notes, the datasheet generator, and the plots and layout pictures shown here |
