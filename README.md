# Atrivo

Atrivo is a second-order switched-capacitor delta-sigma modulator IP on IHP SG13G2 for the receive channel of a
wearable cardiac patch, where it digitizes tissue bio-impedance and body sound. It is fully differential with a
1-bit quantizer and an oversampling ratio of 64, and runs from 1.2 V. Fast mode is clocked at 16 MHz for a
125 kHz band, and slow mode at 2 MHz for a 15.6 kHz band with the amplifier bias cut to a quarter. The target is
70 dB SNDR at -6 dBFS in both modes.

The loop is a cascade of two delaying integrators with distributed feedback and a resonator that places the
noise-transfer zeros in band:

    x1[n+1] = x1[n] + a1 (u[n] - v[n]) - g x2[n]     a1 = Cs1/Ci1 = 1/4, g = Cg/Ci1 = 0.0016
    x2[n+1] = x2[n] + b2 x1[n] - c2 v[n]            b2 = Cs2/Ci2 = 1/2, c2 = Cd2/Ci2 = 1/4
    v[n]    = sign(x2[n])

Both integrators use current-mirror OTAs whose NMOS mirrors are frequency-dependent current mirrors: an rppd
resistor from drain to gate of each diode device and a crossed MIM feedforward capacitor carry the
high-frequency current around the mirror.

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

RESULTS_TABLE

## Status

| View | State |
|---|---|
| Schematic | every block as SG13G2 transistors, rppd and cap_cmim, with junction areas and estimated wire loads |
| Schematic simulation | block benches and the whole modulator at the four corners of the specification, in CI |
| Crossings of supply, temperature and passives | run once outside CI for each block's shortest bench (design notes) |
| Real-number model, SNDR rows | not built; `sndr_fast`, `sndr_slow` and `agree` are pending |
| Decimator, its bench and flow | not built; the `decim_` rows are pending |
| Layout, DRC, LVS | not built; OTA1 is drawn first |
| Extraction, extracted simulation | not built; every figure here is from the schematic |

## Use

Two commands do everything on a fresh machine with the tools below:

    make typ          # whole modulator on transistors at tt, 200 cycles at DC 0, +0.3 and -0.5 FS (MODE=slow for slow mode)
    make test         # measurement tests, then signoff run on every configuration in signoff/

`.ci/run` installs what is missing and calls `make test`. Other targets: `make corners`, `make mc`,
`make switches` and `make fdcm`. `make layout`, `make extract`, `make sndr` and `make datasheet` are not built
yet and fail with that message.

The project needs these tools: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with NumPy and
pytest, GNU make, and `signoff`, the sign-off command that judges every row of the specification. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the switched-capacitor network and top cell that decks include |
| `benches/` | ngspice decks, one a bench |
| `meas/` | Python measurement code run after the benches (bitstream mean, settling, spectrum) |
| `model/` | the ideal loop that sized the capacitors |
| `tests/` | measurement tests with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the specification's locked limits, and the pending list |
| `doc/` | design review and design notes |
