Design notes
============

These notes keep the figures that sized the first circuit, the runs that made them, and every design
failure met on the way with its cause and fix. Unless a line says otherwise, a figure comes from the
schematic (estimated wire loads, no layout) or from the ideal loop in ``model/ideal_loop.py``.

Loop and capacitors
-------------------

The loop equations of the plan were run in ``model/ideal_loop.py`` (``python3 model/ideal_loop.py``, seed
20261225, about 75 s). A finite OTA gain A is modelled as a leaky integrator with the charge-transfer scale
of a parasitic-insensitive stage, with beta1 = 0.75 and beta2 = 0.55. Each OTA's gain may vary with its
output (see the dead band below). The first tables use the design value g = 0.0013 and one flat gain for
both OTAs.

.. list-table:: Tone at -6 dBFS, 2^17 points, OSR 64, mean of six tones (model)
   :header-rows: 1

   * - Loop
     - max abs x1 (FS)
     - max abs x2 (FS)
     - SQNR (dB)
   * - g = 0, ideal integrators
     - 0.684
     - 0.524
     - 69.6
   * - g = 0.0013, ideal integrators
     - 0.685
     - 0.525
     - 73.3
   * - g = 0.0013, A = 40 dB
     - 0.673
     - 0.495
     - 72.8
   * - g = 0.0013, A = 35 dB
     - 0.665
     - 0.474
     - 72.2
   * - g = 0, A = 40 dB
     - 0.674
     - 0.497
     - 70.2
   * - g = -0.0013 (Cg reversed), A = 40 dB
     - 0.670
     - 0.492
     - 66.8
   * - g = 0.0013, A = 40 dB, sampled kT/C of 1 pF at 85 C
     - 0.672
     - 0.494
     - 72.0

.. list-table:: DC inputs from reset, 16384 steps: max abs x1 / max abs x2 (FS, model)
   :header-rows: 1

   * - Loop
     - 0
     - +0.3
     - -0.5
     - +0.8
   * - g = 0.0013, ideal integrators
     - 0.254 / 0.251
     - 0.559 / 0.397
     - 0.684 / 0.525
     - 0.850 / 1.117
   * - g = 0.0013, A = 40 dB
     - 0.250 / 0.246
     - 0.546 / 0.376
     - 0.665 / 0.479
     - 0.838 / 0.993

The capacitors follow from these runs and the sampling noise budget:

- Cs1 = 1.003 pF a side (one 25.8 um square MIM unit), because 4kT/(Cs1 OSR) is 17.6 uV rms at 85 C.
- Ci1 = 4 Cs1 (four units), so a1 = 1/4 and x1 peaks at 0.68 FS (0.34 V differential) at -6 dBFS.
- Cg = 5.2 fF (1.83 um square), so g = 0.0013 and the NTF zeros sit in band. The SQNR optimum lies near
  g = 0.0015, and the smaller value narrows the resonator's dead band (below).
- Cs2 = Cs1/4 = 0.248 pF (one 12.8 um unit), Ci2 = 2 Cs2 and Cd2 = Cs2/2 (9 um square, 0.125 pF), so b2 = 1/2
  and c2 = 1/4. Stage 2 is scaled down because its noise is shaped by the first integrator.

Switches
--------

The switch bench (``signoff sim signoff/atrivo.toml switches --corner ss_cold``, schematic, 1.08 V, -20 C,
worst-case passives) sweeps each switch role of the switched-capacitor network over its real node range.

.. list-table::
   :header-rows: 1

   * - Switch (size)
     - Node range
     - Ron at ss_cold
   * - VIN transmission gate (30u/0.3u each)
     - 0.35 to 0.85 V
     - 0.09 to 0.73 kOhm, spread 0.64 kOhm (0.54 kOhm over a -6 dBFS swing)
   * - VREFP, PMOS 20u/0.13u
     - 0.85 V
     - 0.25 kOhm
   * - VREFN, NMOS 12u/0.13u
     - 0.35 V
     - 0.30 kOhm
   * - Cs1 top plate, NMOS 16u/0.13u
     - 0.25 to 0.35 V
     - 0.20 kOhm
   * - Stage-2 top plate, NMOS 4u/0.13u
     - 0.25 to 0.35 V
     - 0.91 kOhm
   * - Mid-supply gate (x1, VCMO into Cs2 and Cd2), 6u/0.3u each
     - 0.4 to 0.8 V
     - 3.9 kOhm at worst
   * - Resonator gate, 0.5u/0.3u each
     - 0.4 to 0.8 V
     - 53 kOhm at worst
   * - Stage-2 DAC, PMOS 4u / NMOS 2u
     - 0.85 V / 0.35 V
     - 1.22 / 1.97 kOhm

.. list-table:: R x C of the paths that settle in each phase, ss_cold
   :header-rows: 1

   * - Path
     - tau (ns)
   * - Cs1 in p2 to VREFP (DAC + top plate + 50 Ohm source)
     - 0.50
   * - Cs1 in p2 to VREFN
     - 0.55
   * - Cs1 in p1 from VIN
     - 0.98
   * - Cs2 in p1 from x1
     - 1.19
   * - Cd2 in p2 to VREFP
     - 0.27
   * - Cg in p1 from x2
     - 0.34

Both Cs1 paths in p2 stay below the 1 ns budget (project rows p2_rc_refp and p2_rc_refn), and the input gate's
Ron spread stays below 0.8 kOhm (project row vin_ron_spread).

OTA1
----

OTA1 is a current-mirror OTA with a PMOS input pair (120u/0.5u) on an 18 x IB1 tail (360 uA at tt in fast
mode). A bleed of 7.25 x IB1 a side (116u/4u) takes most of each input current past the 1:1 NMOS mirrors
(6u/1u), so the outputs run at about 1.5 x IB1 and keep 40 dB of gain at the ends of the output range. Each
diode carries an rppd of 2.9 kOhm from drain to gate and a 0.41 pF MIM feedforward capacitor to the opposite
output, ten times the 40 fF gate capacitance of a mirror device. PMOS sources of 28u/1u, driven by the SC CMFB,
close the outputs. A DC operating point with a behavioural CMFB put the supply current at about 448 uA fast and
115 uA slow at tt, above the 400 uA of the plan. The whole modulator stays at 0.76 mW fast.

.. list-table:: OTA1 benches, schematic (``signoff sim signoff/atrivo.toml BENCH --corner CORNER``, before OTA1
   was drawn) against extracted OTA1 (the CI run of 2026-12-25)
   :header-rows: 1

   * - Bench and figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - settle_fast, 0.3 V step to 0.5 % (ns), schematic
     - 13.56
     - 22.75
     - 20.77
     - not run
   * - settle_fast, extracted
     - 16.24
     - 21.45
     - 20.19
     - 12.38
   * - pm_fast, lowest loop (deg), schematic
     - 88.5
     - 93.0
     - 94.0
     - not run
   * - pm_fast, extracted
     - 86.1
     - 90.5
     - 91.6
     - 84.1
   * - pm_slow, lowest loop (deg), schematic
     - 84.8
     - 88.0
     - not run
     - not run
   * - pm_slow, extracted
     - 82.3
     - 85.5
     - 86.5
     - 80.7
   * - ota1_gain, lowest over +-0.5 V (dB), schematic
     - 43.1
     - 43.7
     - 41.2
     - not run
   * - ota1_gain, extracted
     - 43.13
     - 43.27
     - 41.20
     - 41.94

The drawn OTA1 loses 2 to 3 deg of phase margin to the extracted wiring and its mirror-gate capacitance, and
settles 2.7 ns slower at tt. At ss_cold it settles 1.3 ns faster than the schematic did, whose wire estimates
were larger than the extracted loads there; the schematic figures above were taken before OTA2's
positive-feedback pair and g = 0.0013, so they are not a like-for-like comparison of the layout alone.

The p1 loop with Cs2 attached reads 89.7 deg at 154 MHz at tt, and the p2 loop with Cs2 crosses at 73.8 MHz at
ss_cold, so the 70 MHz crossover of the plan holds. ota1_offset reads OTA1's input offset in its p2 network
with bench clocks (four pulse sources through 50 Ohm), a bench IB1 of 20 uA and VCMO through 1 kOhm: a
+-20 mV triangle at the input, and the offset is the input at which the output crosses zero, averaged over
both slopes. Over 20 seeded mismatch samples at tt (``signoff sim signoff/atrivo.toml ota1_offset --corner tt
--samples 20``) it gives -2.13 to +1.66 mV as mean minus and plus three sigma on the extracted OTA1, against
a three-sigma figure of 2.56 mV on the schematic with the first deck.

OTA2, common-mode loops and coefficients
----------------------------------------

OTA2 has OTA1's topology sized for its smaller load: a 4.5 x IB2 tail (90 uA at tt, fast), a 60u/0.5u input
pair, a 14u/4u bleed, 2.6u x 1.3u mirrors with a 5 kOhm rppd and a 0.22 pF feedforward capacitor (ten times
the 22.7 fF mirror gate capacitance), and 10u/1u output sources. It draws about 140 uA fast. A scratch deck
gave 43.7 dB of gain over +-0.26 V at tt and 43.65 dB at ss_cold, and a fast-mode p2 kick that settles to
0.1 % in 15 ns without overshoot.

.. list-table:: stability bench, extracted OTA1 (the CI run of 2026-12-25), lower of both modes
   :header-rows: 1

   * - Loop (deg)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - OTA2, lowest of both phases
     - 85.5
     - 87.9
     - 88.7
     - 84.7
   * - OTA1 common-mode loop
     - 87.0
     - 84.8
     - 82.7
     - 88.2
   * - OTA2 common-mode loop
     - 86.1
     - 85.0
     - 84.8
     - 87.0

The bench runs one clocked transient with MODE switched inside it, takes the end-of-p2 levels of both modes
from it, and then breaks each loop in static fixtures held at those levels. In the CI run the common-mode kicks
settle to 1 % in 50 to 68 ns at tt in fast mode and 86 to 144 ns in slow mode, and in up to 194 ns at ss_cold
in slow mode, inside the bench's 400 ns window (with the schematic OTA1 the slowest took about 360 ns at
ss_cold).

.. list-table:: coefficients bench, extracted OTA1 (the CI run of 2026-12-25)
   :header-rows: 1

   * - Coefficient (design value)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - a1 (0.25)
     - 0.2477
     - 0.2481
     - 0.2478
     - 0.2472
   * - g (0.0013)
     - 0.001301
     - 0.001320
     - 0.001322
     - 0.001300
   * - b2 (0.5)
     - 0.4902
     - 0.4897
     - 0.4898
     - 0.4921
   * - c2 (0.25)
     - 0.2452
     - 0.2449
     - 0.2446
     - 0.2455

With the two Cg connections swapped (``tests/faults/cg_swapped.patch``) the bench reads g = -0.00129 to
-0.00134 over the corners (the CI run), so coef_g fails as it must.

Frequency-dependent mirrors against plain mirrors
-------------------------------------------------

``signoff sim signoff/atrivo.toml fdcm_compare --corner tt`` runs OTA1 and the plain-mirror fixture
(``benches/fixtures/ota1_plain.sp``, the same OTA without R and Cff) in the same p2 network. The kick is a
small step into the summing network with the loop closed.

.. list-table::
   :header-rows: 1

   * - Figure (tt, schematic)
     - FDCM fast
     - FDCM slow
     - plain fast
     - plain slow
   * - Phase margin (deg)
     - 88.4
     - 82.2
     - 73.3
     - 67.5
   * - Unity-gain frequency (MHz)
     - 97.9
     - 50.2
     - 110.2
     - 57.0
   * - Kick overshoot (%)
     - 2.4
     - 5.6
     - 1.4
     - 3.0
   * - Kick settling to 1 % (ns)
     - 9.6
     - 23.8
     - 5.4
     - 13.4

The FDCM adds about 15 deg of phase margin at a tenth lower crossover. Its kick settles more slowly than the
plain mirror's, because the R Cg corner leaves a doublet near 650 MHz, so the phase-margin gain does not carry
over into settling with these 6u/1u mirrors. The large-signal settling of settle_fast is set by slewing after
the p2 kick, not by this small-signal tail.

The table above was taken on the schematic before OTA1 was drawn. With the extracted OTA1 (``make fdcm``, run
once outside CI, plain-mirror fixture and the other blocks on their schematics) the FDCM gives 85.9 deg at
96.2 MHz fast and 79.8 deg at 48.2 MHz slow, against 73.1 deg at 110.7 MHz and 67.5 deg at 56.9 MHz with plain
mirrors. Its kick overshoots by 4.2 % and settles to 1 % in 10.3 ns fast and by 7.4 % in 25.1 ns slow,
against 1.4 % in 5.4 ns and 2.4 % in 13.2 ns with plain mirrors.

Clocks, comparator and bias
---------------------------

The clock generator is a cross-coupled NOR pair with each phase gated by the other's delayed phase. p1d and
p2d are the phase ORed with itself after four inverters of L = 0.3 um, so they fall later than p1 and p2 and rise
with them. The comparator clock is the complement of p2d. The comparator is a StrongARM latch with a 4u/0.36u
NMOS input pair at VCMO, two inverters on each side and a NAND SR latch. The bias cell is a beta multiplier in weak
inversion (K = 4, rppd 0.5u x 70u) with a start-up device, two always-on and six MODE-switched 2.5 uA units per
OTA reference, and an rppd divider for VDD/4 and VDD/2 buffered by followers with 10 pF (VCMI) and 5 pF (VCMO)
of MIM decoupling.

.. list-table:: Block benches, schematic (``signoff sim signoff/atrivo.toml BENCH --corner CORNER``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - clockgen non-overlap (ns)
     - 0.64
     - 0.91
     - 0.98
     - 0.50
   * - clockgen lost time a half period (ns)
     - 0.69
     - 0.98
     - 1.05
     - 0.54
   * - clockgen supply current with its loads (uA)
     - 49.1
     - 42.5
     - 42.6
     - 56.8
   * - comparator decision, +-1 mV (ns)
     - 0.56
     - 1.20
     - 0.99
     - 0.38
   * - bias_start, worst of six cases (us)
     - 1.52
     - 2.53
     - 1.89
     - 1.03
   * - OTA reference current, fast mode (uA)
     - 20.1
     - 12.7
     - 19.0
     - 30.6

The reference current follows T/R, as a weak-inversion beta multiplier must, so the OTAs see 0.63 times their
typical bias at ss_cold. The bias cell with both reference loads takes 54 uA fast and 24 uA slow at tt and
81 uA fast at ff_hot.

The comparator's offset over 20 seeded mismatch samples at tt (``signoff sim signoff/atrivo.toml
comparator_offset --corner tt --samples 20``, schematic) is -21.4 to +22.3 mV as mean minus and plus three
sigma, untrimmed. The deck bisects the trip point at 16 MHz twelve times, after a low and after a high
decision, in about 9 CPU-seconds a sample; the two trip points agree within the 16 uV resolution, so the
latch leaves no hysteresis. The project row cmp_offset allows 50 mV (0.1 FS): an offset at the quantizer
shifts x2 by itself and reaches the input only through g/a1, under a hundredth of it, and 50 mV leaves the
0.51 FS peak of x2 inside OTA2's output range. The input pair is not resized for offset.

ngspice has no periodic noise analysis, so the comparator's noise is an estimate (``comparator_noise``,
schematic, tt): ``.noise`` of a copy held at the first instant of evaluation (clock high, input pair at full
current, latch off) gives 5.8 nV/sqrt(Hz) at 1 GHz at the pair's drains referred to the input, and that
density, weighted by the integrator window of the measured integration time (73 ps from the clock edge to the
drains' fall to half the supply in a clocked copy), gives 469 uV rms against the 1 mV budget. The pair keeps
its size. The estimate leaves out the noise of the regeneration phase.

Mismatch of the whole modulator
-------------------------------

``make mc MC_JOBS=5`` ran once in a fresh clone outside CI (about 59 minutes of wall time and 263 CPU-minutes
on this machine), while the main_fast deck still ran at reltol 1e-4 (see CI time below). It simulates the
whole modulator in fast mode at tt with the extracted OTA1 at DC 0, +0.3 and -0.5 FS, once without mismatch
and over five seeded mismatch samples, and then OTA1's offset over 20 samples. Over 200 cycles one bit moves
the mean by 0.01 FS.

.. list-table:: Bitstream means over five mismatch samples (``make mc``, extracted OTA1, tt, fast)
   :header-rows: 1

   * - DC input (FS)
     - No mismatch
     - Samples 1 to 5
     - Largest error (FS)
   * - 0
     - 0.0000
     - 0.0000 in all five
     - 0.0000
   * - +0.3
     - 0.3000
     - 0.3000, 0.3100, 0.3100, 0.3100, 0.3000
     - 0.0097
   * - -0.5
     - -0.5000
     - -0.5000, -0.5000, -0.4900, -0.5000, -0.5000
     - 0.0104

Every sample stays within one bit of its input, against 0.03 FS. Over the 18 records the supply power runs
from 0.747 to 0.815 mW and the Cs2 sample error from 0.01 to 0.32 mV. OTA1's offset over the 20 samples is
-2.13 to +1.66 mV as mean minus and plus three sigma (the same figure as the ota1_offset row).

Crossings
---------

Each block's shortest bench ran once outside CI at the crossings of the specification's ranges: ff at 1.08 V
and 85 C (``--corner ff_hot --at vdd=1.08``), ff at 1.32 V and -20 C (``--corner ff_hot --at temp=-20``), ss
at 1.32 V and 85 C (``--corner ss_hot --at vdd=1.32``), and the ss_cold and ff_hot decks that signoff wrote,
run by ngspice with best-case passives (ss) and worst-case passives (ff) in place of their own. Every figure
is from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff 1.08 V 85 C
     - ff 1.32 V -20 C
     - ss 1.32 V 85 C
     - ss, bcs passives
     - ff, wcs passives
   * - clockgen non-overlap (>= 0.3 ns)
     - 0.674
     - 0.440
     - 0.676
     - 0.908
     - 0.503
   * - clockgen lost time (<= 3 ns)
     - 0.726
     - 0.475
     - 0.726
     - 0.983
     - 0.541
   * - comparator decision (<= 5 ns)
     - 0.568
     - 0.354
     - 0.571
     - 1.201
     - 0.383
   * - bias_start (<= 20 us)
     - 1.03
     - 1.25
     - 1.77
     - 1.64
     - 1.57
   * - Cs1 p2 path to VREFP (<= 1 ns)
     - 0.310
     - 0.270
     - 0.405
     - 0.496
     - 0.279
   * - Cs1 p2 path to VREFN (<= 1 ns)
     - 0.318
     - 0.181
     - 0.228
     - 0.548
     - 0.197
   * - input gate Ron spread (<= 0.8 kOhm)
     - 0.187
     - 0.103
     - 0.191
     - 0.641
     - 0.086
   * - pm_fast (>= 60 deg)
     - 88.7
     - 84.0
     - 90.5
     - 90.2
     - 88.9
   * - settle_fast (<= 25 ns)
     - 13.17
     - 12.28
     - 15.33
     - 16.38
     - 12.35
   * - OTA2 phase margin, lowest loop (>= 45 deg)
     - 86.1
     - no figure
     - 86.7
     - 86.9
     - 85.6
   * - OTA1 common-mode loop (>= 45 deg)
     - 85.7
     - no figure
     - 88.1
     - 82.5
     - 89.0
   * - OTA2 common-mode loop (>= 45 deg)
     - 86.3
     - no figure
     - 86.0
     - 85.2
     - 86.5

All of them hold. The stability rows ran with OTA2's positive-feedback pair and g = 0.0013. At ff, 1.32 V
and -20 C the stability bench gives no figure: the operating point of its static fixtures fails (gmin and
source stepping), and the transient operating point that ngspice falls back on rails OTA1's output common
mode at 1.32 V, so no loop is broken at the right levels. A ``.nodeset`` of the fixture outputs at 0.66 V did
not change it. The clocked transient of the same run settles normally (x1 and x2 common mode at 0.64 V), so
this is the bench's fixture and not the circuit, and it stays listed as pending (``crossings``). The bias cell with both reference loads
takes 72.1 uA fast at ff 1.08 V and 64.5 uA at ff with wcs passives, against the 60 uA budget set at tt.

Resonator dead band
-------------------

With v alternating around zero input, g x2 can balance a slow input without a change of sign in x2, so the
bitstream does not move. The band grows with the integrators' leak, and stage 2 weighs more than stage 1
because its leak is (1/beta2 - 1)/A = 0.82/A against 0.33/A. With g = 0.0016 and flat 40 dB OTAs the ideal
loop holds inputs up to 0.0003 to 0.0004 FS at a mean of zero. Uniform dither at the quantizer input removes
the band only at +-0.1 FS, where the SQNR falls to 68.3 dB, and dither added to the input does not reach the
quantizer as a random level (``model/ideal_loop.py``, dither tables). We narrowed the band instead with OTA2's
gain near zero output and a smaller g.

OTA2 carries a cross-coupled PMOS pair on its outputs with its own tail (positive-feedback load). The pair
runs in weak inversion, so it cancels part of the output conductance within about n kT/q of zero output
and is steered to one side beyond about 0.1 V differential, where the gain returns to the plain value. Its
tail is a series stack of 1.2u/1u devices under the CMFB's ctrl, so it is a fixed fraction of the output
current in both modes and at every corner. The SQNR is therefore judged with each OTA's gain against its
swing, and the dead band with the gain near zero. OTA1 keeps its flat gain: in a scratch run of the same loop model, 55 dB near zero on OTA1
cut the SQNR to 59 dB and left inputs up to 0.0005 FS at zero.

The ota2_gain bench reads OTA2's gain open loop with bench clocks and its CMFB running, within 5 mV of zero
output and between 0.25 and 0.35 V on either side. The switched refresh capacitors of the CMFB load each
output by about C f (0.8 uS or more in fast mode), which a DC sweep with an ideal common-mode loop misses.
That sweep (a scratch deck) gave 50 to 55 dB near zero, and the bench gave 45.4 dB for the same first
attempt, so every figure below is from the bench.

.. list-table:: Attempts on the positive-feedback tail (schematic, ``signoff sim signoff/atrivo.toml ota2_gain``
   and ``settle_fast --corner ss_cold``)
   :header-rows: 1

   * - Tail
     - OTA2 near zero / at the swing, fast (dB)
     - Boost, fast and slow (dB)
     - settle_fast ss_cold (ns)
   * - 8 x 1.2u/1u (1/67 of an output source)
     - 45.4 / 41.4 at tt (first deck, a ramp too fast for the boosted output pole)
     - 4.0 fast, 4.7 slow at tt
     - 22.95
   * - 7 x 1.2u/1u (1/58)
     - 45.3 to 48.6 / 39.9 to 41.2
     - 5.5 to 7.4 fast, 4.7 to 6.6 slow
     - not run
   * - 6 x 1.2u/1u (1/50), kept
     - 46.5 to 50.4 / 39.9 to 41.2
     - 6.6 to 9.2 fast, 5.7 to 8.2 slow
     - 22.56 (g = 0.0012)

Five units would put ff_hot in fast mode at about 11.5 dB of boost (cancelling 73 % of the conductance),
too close to the 12 dB at which the ota2_boost row keeps the pair 25 % from latching. With the clocks
stopped the CMFB load is gone and the pair cancels at most about 88 % of the output conductance (DC sweep at
ff_hot), so it does not latch either.

The model takes each OTA's gain against its output as 1/A(v) = 1/A_swing - (1/A_swing - 1/A_idle)
sech^2(v / 2 n kT/q), with OTA1 flat at its lowest ota1_gain step and OTA2's two figures from ota2_gain at the
same corner and mode. The dead band is the largest of 0.0001, 0.00015, 0.0002, 0.0003, 0.0004 and 0.0005 FS
whose bitstream mean over 2^18 steps stays below half the input, with sampled kT/C of 2.8e-4 FS rms. The
SQNR is the mean of six tones at -6 dBFS below a third of the band, once with kT/C and once with quantization
alone.

.. list-table:: Dead band and SQNR with the circuit's gains (model, ``python3 model/ideal_loop.py``, last table)
   :header-rows: 1

   * - g
     - Corner and mode
     - OTA1 (dB)
     - OTA2 near zero / swing (dB)
     - Dead band (FS)
     - SQNR with kT/C (dB)
     - SQNR, quantization (dB)
   * - 0.0016
     - tt fast, OTA2 flat
     - 42.6
     - 41.1
     - 0.0003
     - 72.49
     - 73.36
   * - 0.0016
     - ss_hot fast, OTA2 flat
     - 41.2
     - 39.9
     - 0.0004
     - 72.38
     - 73.25
   * - 0.0013
     - tt fast, OTA2 flat
     - 42.6
     - 41.1
     - 0.0003
     - 72.23
     - 73.02
   * - 0.0013
     - tt fast
     - 42.6
     - 49.9 / 41.1
     - 0.0001
     - 72.47
     - 73.14
   * - 0.0013
     - ss_cold fast
     - 43.7
     - 49.0 / 41.0
     - 0.0001
     - 72.37
     - 73.41
   * - 0.0013
     - ss_hot fast
     - 41.2
     - 46.5 / 39.9
     - 0.0001
     - 72.41
     - 73.32
   * - 0.0013
     - ff_hot fast
     - 41.9
     - 50.4 / 41.2
     - 0.0001
     - 72.42
     - 73.04
   * - 0.0013
     - tt slow
     - 44.0
     - 50.2 / 42.7
     - 0.0001
     - 72.47
     - 73.47
   * - 0.0013
     - ss_cold slow
     - 45.0
     - 49.9 / 42.8
     - 0.0001
     - 72.47
     - 73.32
   * - 0.0013
     - ss_hot slow
     - 42.6
     - 47.1 / 41.4
     - 0.0001
     - 72.51
     - 73.20
   * - 0.0013
     - ff_hot slow
     - 43.6
     - 50.7 / 42.5
     - 0.0001
     - 72.39
     - 73.51

An input of 0.0001 FS still reads as zero, and 0.00015 FS and above pass at every corner and in both modes,
which meets the 0.0001 FS target (the in-band noise at 70 dB SNDR). A g of 0.0012 gave the same band at 0.3
dB less SQNR, and 0.0014 left 0.00015 FS at ss_hot in one of three noise seeds (scratch runs of the same
loop). A one-sigma tone-to-tone spread of about 0.3 dB stays in every SQNR figure.

SNDR budget at g = 0.0013, per -6 dBFS tone (0.177 V rms differential), at the worst corner for quantization
(ff_hot, fast mode):

.. list-table::
   :header-rows: 1

   * - Source
     - In-band rms (uV)
     - Origin
   * - Quantization with the circuit's gains against swing
     - 39.4
     - model, 73.04 dB
   * - Sampled kT/C, Cs1 = 1 pF at 85 C
     - 17.6
     - 4kT/(Cs1 OSR)
   * - OTA1 noise
     - 14
     - budget, not simulated yet
   * - HD2 and HD3 at -86 dBc each
     - 8.9 each
     - budget
   * - Total
     - 47.1
     - 71.5 dB SNDR

The budget closes at 71.5 dB, where g = 0.0016 with flat gains closed at 71.6 dB. The model of the next step
replaces the OTA1 noise and distortion budgets with figures from the circuit.

OTA1 layout
-----------

OTA1 with its CMFB was the first drawn block (``make layout``: ``layout/ota.py`` places the kit's PCells one
at a time with klayout.db and wires them; ``doc/ota1_layout.png`` is its picture). The cell is 80.5 um wide and
74 um high. From the bottom:

- The n-channel area: the bleed devices (NB1, NB2, 116u/4u a side) in four rows of 15 + 14 fingers in the
  order NB1 NB2 NB2 NB1, the nbias diode, then the four mirror devices in one row, dummy ND1 NM1 NM2 ND2
  dummy, each diode and its mirror on one gate bar. One ladder of p+ strips (two columns and five rails) ties
  the whole area to the substrate and carries vss to the sources.
- The two rppd resistors stand over their diodes, and the two feedforward MIMs sit on either side of the axis
  of the pair over their drain trunks, one the mirror of the other.
- The CMFB: each transmission gate has its n half below and its p half straight above, with the sense
  capacitors below and the refresh capacitors above, the left half the mirror of the right. The output
  sources sit beside them.
- The input pair: twelve two-finger units of 20u/0.5u in the order ABBAABBAABBA (common centroid in one row)
  with a dummy at each end, in an n-well ring.
- The tail, split into two 36-finger rows, with the bias diode and the nbias source closing the rows.

Drains, outputs and nbias run on Metal3 along the axis of the pair, so the two sides see the same wire. Every
port is labelled on metal in the top cell. The two rppd and the two MIMs are placed symmetrically about that
axis.

The analog configuration (``signoff run signoff/ota1.toml``) runs the kit's DRC, LVS with Netgen (212
finger devices from the layout against the 39 instances of ``ip/ota1.sp`` and ``ip/cmfb.sp``), extraction with
Magic, the ota1_alone bench at the four corners, and the lu_b bench. A run of that configuration gave SIGNOFF
PASS, with ota1_settle at 14.07 ns (tt), 13.58 ns (ss_cold), 15.33 ns (ss_hot) and 13.91 ns (ff_hot) against
25 ns, and lu_b with 0 markers. The ota1_alone bench holds OTA1 alone in its p2 network with bench clocks, a
bench IB1, 50 Ohm sources and its p2 load, and reads settling to 0.5 % after a 0.3 V differential step.

The kit's LU.b flags only N+ that no grown tie touches at all, so a long N+ strip with a tie near one end
passes it. ``layout/lu_b.py`` measures the rule by area: N+ active in the p-well, minus the substrate ties
grown by 20 um (a 64-gon inside the circle), must leave nothing. It fails on a missing GDS or an empty layer,
and checks that the layout holds as many gates as the extracted netlist under sign-off. The fault
``bleed_ties_ends_only`` draws the three lower rails of the ladder without their p+ diffusion, so the
bleed rows keep ties at their short ends only. On that copy the kit's deck (run once by hand with the kit's
KLayout DRC on the faulted GDS) gave 0 LU.b violations, and lu_b gave 2 markers, so the row fails as it
must; the sign-off run applies the patch and checks that lu_b fails.

The extracted OTA1 carries one device a finger (212 against 39 on the schematic), so every deck that holds it
runs longer; the next section gives the CI time.

Drawn cells
-----------

The switched-capacitor network is split into two leaf cells, ``int1`` (Cs1, Ci1, Cg and their switches, both
sides) and ``int2`` (Cs2, Ci2, Cd2 and their switches), with no device changed. ``ip/scint.sp`` now only
instantiates them and carries the wire estimates of the routes between the networks, the OTAs and the
comparator, which the top cell will draw (sum1 and sum2 5 and 3 fF, x1 80 fF, x2 10 fF a side). The switch
and unit-capacitor subcircuits moved with the cell that uses them, so the switch bench includes both files.

.. list-table:: Ports of the network cells
   :header-rows: 1

   * - Port
     - int1
     - int2
   * - Signal in
     - vinp, vinn (bench input); x2p, x2n (into Cg)
     - x1p, x1n (into Cs2)
   * - References
     - vrefp, vrefn, vcmi, vcmo
     - vrefp, vrefn, vcmi, vcmo
   * - To the OTA
     - sum1p, sum1n (summing nodes); x1p, x1n (Ci1 output plates)
     - sum2p, sum2n; x2p, x2n
   * - Clocks
     - p1, p2, p1d, p1db, p2d, p2db
     - p1, p2, p1d, p1db, p2d, p2db
   * - DAC
     - dp, dpb, dn, dnb
     - dp, dpb, dn, dnb
   * - Supplies
     - vdd, vss
     - vdd, vss

Before any drawing the split was checked at tt on the same layout of OTA1 (``signoff sim
signoff/atrivo.toml coefficients --corner tt`` and ``main_fast``, before and after the split): a1 = 0.24772,
g = 0.00130115, b2 = 0.490168 and c2 = 0.245177 in both, and the main_fast records are the same file to the
byte (mean -0.5 FS, error 0.000367 FS, 0.7634 mW, Cs2 sample error 0.268 mV).

Every drawn cell is placed by a short klayout.db script in ``layout/`` from the kit's PCells, with the
primitives of ``layout/draw.py``, and has a configuration of kind analog that runs the kit's DRC with its main
and extra rules, LVS, extraction, our LU.b script and one row on the cell alone. That row runs at tt only,
because each cell's figures at every corner are judged in ``signoff/atrivo.toml`` on its extracted netlist.
``make layout`` draws the cells and writes their merged netlists (see below).

.. list-table:: Drawn cells (``signoff run signoff/CELL.toml``, extracted, tt)
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - Row on the cell alone
     - Schematic
     - Extracted
   * - ota1
     - 80.5 x 74
     - 5962
     - 469
     - ota1_settle (ns)
     - not run
     - 10.55
   * - ota2
     - 80.5 x 74
     - 5962
     - 246
     - ota2_settle (ns)
     - 15.74
     - 14.04
   * - int1
     - 210.3 x 165.3
     - 34770
     - 704
     - int1_a1 / int1_g
     - 0.2477 / 0.001247
     - 0.2466 / 0.001302
   * - int2
     - 148.2 x 80.8
     - 11975
     - 199
     - int2_b2 / int2_c2
     - 0.4901 / 0.2452
     - 0.4890 / 0.2454
   * - comparator
     - 49.0 x 32.9
     - 1612
     - 113
     - comparator decision (ns)
     - 0.544
     - 0.906

The five cells cover 60,280 um2 (0.060 mm2). The clock generator, the bias and the DAC drivers are not drawn
yet, and the top cell does not place the cells yet.

int1
~~~~

``layout/int1.py`` places 28 units of 25.8 um at a 28 um pitch in a 7 x 4 array: each active row is dummy,
Ci1, Ci1, Cs1, Ci1, Ci1, dummy, so each Cs1 sits at the centre of its four Ci1 units. The p row lies above the
axis and the n row is its mirror below; a ring of dummy units tied to vss closes the array. A channel between
each active row and its dummy row carries the x1 bar on Metal5 and the summing bus on TopMetal1, and t1, b1
and sum leave on Metal4 under the dummy row to that side's switch row. The switch rows lie beyond the dummy
rows. The upper one holds the p side's input, reference and top-plate switches and Cgn (on t1p), the lower
one the n side's and Cgp (on t1n), so each Cg sits beside the top plate that it feeds with its two switches
next to it.

Each Cg bottom-plate route (bgp, bgn) is about 9 um long and stays in its own switch row, with the array and
the grounded dummy ring between it and the other side. ``layout/coupling.py`` reads the extracted netlist
(``signoff sim signoff/int1.toml coupling --corner tt``):

.. list-table:: Capacitance of the Cg bottom plates, extracted int1 (fF)
   :header-rows: 1

   * - From
     - t1p
     - t1n
     - sum1p
     - sum1n
   * - bgp
     - 0
     - 0.261
     - 0
     - 0.004
   * - bgn
     - 0.261
     - 0
     - 0.004
     - 0

So no bottom plate couples onto the other side's t1. The first drawing, with the schematic's 1.83 um Cg,
read g = 0.001439 on the extracted int1 against 0.001301 on the schematic at tt, 10.6 % high. Two causes were
found by removing groups of extracted capacitors one at a time (``signoff sim`` of the coefficients bench on
edited copies of the merged netlist):

- Each Cg bottom plate's 0.26 fF onto its own t1 acts as more Cg and is real: 4.6 % of g.
- Each Cs1 bottom plate couples 0.40 fF onto its own summing node, mostly through its neighbouring Ci1 top
  plates and the summing bus. In p1 the summing node floats while the bottom plate follows VIN, so x1 as read
  in p1 carries a term of Cw VIN/Ci1 that reverses in p2 and never accumulates. The coefficients deck read the
  state of cycle 10 after VIN steps in the p2 of cycle 9, and the last point of its g fit took that term as
  6 % of g. Doubling the two capacitors moved the old fit as predicted and left a fit over cycles 5 to 8
  unchanged.

The coefficients deck and the model's integrator deck now fit g over cycles 5 to 8, and Cg is 1.79 um square
(5.0 fF) so that with its 0.26 fF of route it gives the design value. The extracted int1 now reads
g = 0.001302 at tt, 0.001319 at ss_cold and 0.001313 at ff_hot, and the schematic 0.001247 at tt (a1 0.24657
against 0.24770). With the 10.6 % higher g the model had read 71.05 dB at ff_hot in fast mode against
70.66 dB now, with the same dead band figure of 0.0002 FS, so the resonator's optimum lies above 0.0013 for
the SNDR while the dead band does not resolve the difference.

A coupling onto one side's t1 alone moves g by Cp/(2 Ci1), half of what the plan assumed: 3.06 fF from bgp
onto t1p moved g only to 0.001075. The planted layout fault ``cg_route_over_t1`` therefore straps each bottom
plate under the other side's t1 route, as a mirrored drawing would, which gives 3.98 fF onto each t1. In the
CI run of 9603ccf it read g from 0.00023 (ff_hot) to 0.00043, below the window at every corner.

int2
~~~~

``layout/int2.py`` draws the p side once and places it again mirrored for the n side. Three rows of 12.8 um
units sit in a Metal5 dummy frame tied to vss: Cs2 between its two Ci2 units, and Cd2 under its Cs2. The
switches stand in one row below the capacitors, with a substrate ring round the cell and an n-well ring round
the p-channel switches at the axis. Every inner net is the same on both sides (t2 11.7 fF, b2 17.4 fF, sum2
18.5 fF, x2 17.1 fF and d2 14.9 fF). b2 and c2 move by -0.21 % and +0.10 %.

OTA2
~~~~

``layout/ota.py`` draws both OTAs from one table of sizes and rows a cell (``klayout -zz -r layout/ota.py -rd
cell=ota2``), so OTA2 has OTA1's floor plan: the input pair in one common-centroid row ABBAABBAABBA with
dummies, the bleed rows in the order NB1 NB2 NB2 NB1, the mirror row dummy ND1 NM1 NM2 ND2 dummy, the CMFB
mirrored, the feedforward MIMs on the axis and the ties in rings. OTA1's GDS from the new script equals the
old one (klayout's LayoutDiff). OTA2's 10 um rppd does not fit over its mirrors, so the two resistors stand at
x = +-13 um with Metal2 and Metal3 jumpers. The cross-coupled pair is one row dummy, XPA, XPB, dummy with a
shared centre source next to its six-device tail, which is one six-finger PCell whose inner strips are left
open, so it extracts as six devices in series.

The drawing puts 21 fF on each output against the 3 fF estimate, 27.6 fF on ctrl and 13.3 and 14.3 fF on the
two inputs. OTA2's own row holds it in its p2 network (Cs2, Cd2 with its bottom plate at VCMO, Ci2, the
top-plate switch and 15 fF of comparator input) and reads settling of a 0.3 V differential step to 0.5 %, the
largest x2 step in a cycle, against 25 ns: the 31.25 ns half period less about 3 ns lost at ss_cold leaves
28 ns before the comparator fires.

.. list-table:: OTA2 at tt, schematic (``--schematic``) against extracted
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - ota2_alone settling (ns)
     - 15.74
     - 14.04
   * - ota2_boost, fast (dB)
     - 8.78
     - 8.62
   * - Gain near idle / at 0.25 to 0.35 V, fast (dB)
     - 49.91 / 41.13
     - 49.63 / 41.01
   * - ota2_pm, lowest loop (deg)
     - 85.77
     - 83.32
   * - cm2_pm (deg)
     - 86.06
     - 85.52

The extracted step overshoots by 1.27 mV about 18 ns after the edge against a 1.48 mV band, so a corner that
pushed it past the band would move the figure to about 22 ns.

Comparator
~~~~~~~~~~

``layout/comparator.py`` places the input pair as A B, tail, B A with dummies (one two-finger unit a side,
each with its drains on its end strips, so dp and dn carry the same diffusion), and mirrors every other device
about the pair's axis. Every terminal runs to Metal2 tracks in three bands, with inp and inn, dp and dn, sp and
sn as mirrored neighbours, and the clock line at the cell's ends. The tracks make the wiring heavy (113 fF):
sp and sn carry about 13.5 fF each against the 1 fF estimate, so the decision for 1 mV takes 0.906 ns at tt
against 0.544 ns on the schematic, and 1.98 ns at ss_cold against the 5 ns budget. The nominal offset is
-0.11 mV. Over 20 mismatch samples at tt the schematic gave a mean of 0.44 mV and a sigma of 7.59 mV, the
extracted cell 2.69 mV and 6.61 mV.

The comparator noise deck holds a second comparator at the first instant of evaluation for its ``.noise``
analysis. With the drawn cell that copy stalled the deck's transient ("timestep too small" on its latch
node), so it now rests in reset during the transient. The extracted cell integrates for 0.111 ns against
0.068 ns and reads 383 uV rms against 486 uV at tt.

Merged netlists
~~~~~~~~~~~~~~~

Magic writes one device a finger. ``layout/merge.py`` merges the fingers that share their model, gate, bulk,
length and drain-source pair into one instance (w, ng, as, ad, ps and pd summed, with each finger's drain and
source areas taken in the instance's orientation) and keeps every other element of Magic's netlist, every
parasitic capacitor included. ``make layout`` runs it on the netlist that ``signoff extract`` writes with the
configuration's own netlist switched off (``-D netlist=``), and each configuration names the result in its
``extracted`` key, which signoff accepts only where it matches the schematic and holds at least half of
Magic's capacitance. ``layout/lu_b.py`` counts ng, so it still compares the layout's gates with the netlist's.

.. list-table:: Fingers merged
   :header-rows: 1

   * - Cell
     - Magic's devices
     - Merged instances
   * - ota1
     - 212
     - 33
   * - ota2
     - 107
     - 42
   * - int1
     - 64
     - 20
   * - int2
     - 38
     - 20
   * - comparator
     - 32
     - 28

OTA1's own row reads settling in 10.55 ns at tt on the merged netlist against 14.07 ns on Magic's in the run
before. The step overshoots about 14 to 18 ns after the edge by close to the 0.5 % band, so the figure jumps
by a few nanoseconds where the overshoot moves across the band's edge by a fraction of a millivolt; the
other corners read 13.93 (ss_cold), 15.65 (ss_hot) and 13.62 ns (ff_hot).

One main_fast record at tt (``signoff sim ... main_fast --corner tt -j 1``), all five cells extracted, took
720 CPU-seconds on Magic's netlists (a copy of the configuration without the ``extracted`` keys) and 340 on the
merged ones (AMD EPYC). Power is 0.7785 against 0.7768 mW and the Cs2 sample error 0.178 against 0.125 mV.
x1 agrees within 0.5 mV and x2 within 4.4 mV over the first 40 cycles. After that the two bitstreams part,
as any small difference makes them do in this loop, and the means over the 200 measured cycles are -0.49 and
-0.50 FS, one bit apart.

Rows on the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~

Every row of ``signoff/atrivo.toml`` now runs with OTA1, OTA2, int1, int2 and the comparator extracted (merged
netlists) and the clock generator, the bias and the DAC drivers on their schematics. The table puts each row's
worst corner beside the same row before drawing, in the CI run of the commit before this work (a9b1d41), where
only OTA1 was extracted and the network, OTA2 and the comparator were schematics with estimated wire loads.
The drawn column is the CI run of 9603ccf (``.ci/run`` in a fresh clone, empty HOME).

.. list-table:: Worst corner of each row, before drawing against drawn
   :header-rows: 1

   * - Row
     - Limit
     - Before drawing
     - Drawn cells extracted
   * - sndr_fast (dB)
     - >= 70
     - 70.65 (ff_hot)
     - 70.66 (ff_hot)
   * - sndr_slow (dB)
     - >= 70
     - 70.88 (ss_hot)
     - 71.08 (ss_hot)
   * - sfdr_fast, stretch (dB)
     - >= 80
     - 84.28
     - 83.54 (ff_hot)
   * - pm_fast (deg)
     - >= 60
     - 84.1 (ff_hot)
     - 84.75 (ff_hot)
   * - pm_slow (deg)
     - >= 60
     - 80.7 (ff_hot)
     - 81.59 (ff_hot)
   * - settle_fast (ns)
     - <= 25
     - 21.45 (ss_cold)
     - 22.08 (ss_cold)
   * - ota1_gain (dB)
     - >= 35
     - 41.2 (ss_hot)
     - 40.39 (ss_hot)
   * - power_fast / power_slow (mW)
     - <= 1.6 / 0.5
     - 0.763 / 0.207 (tt)
     - 0.777 / 0.209 (tt)
   * - main_fast / main_slow mean error (FS)
     - <= 0.03
     - 0.00040 / 0.000031
     - 0.00041 / 0.000031
   * - agree (FS)
     - <= 0.03
     - 0.0000 (tt)
     - 0.0000 (tt)
   * - ota2_pm / cm1_pm / cm2_pm (deg)
     - >= 45
     - 84.7 / 82.7 / 84.8
     - 82.40 / 82.39 / 84.32
   * - bias_start (us)
     - <= 20
     - 2.53 (ss_cold)
     - 2.53 (ss_cold)
   * - ota1_offset, mean -/+ 3 sigma (mV)
     - +-15
     - -2.13 / +1.66
     - -2.44 / +2.70
   * - coef_a1
     - 0.24 to 0.26
     - 0.2472 to 0.2481
     - 0.2460 to 0.2471
   * - coef_g
     - 0.000975 to 0.001625
     - 0.001300 to 0.001322
     - 0.001302 to 0.001319
   * - coef_b2 / coef_c2
     - 0.47 to 0.53 / 0.235 to 0.265
     - 0.4897 to 0.4921 / 0.2446 to 0.2455
     - 0.4891 to 0.4912 / 0.2449 to 0.2459
   * - ota2_boost (dB)
     - <= 12
     - 9.23
     - 9.02 (ff_hot)
   * - p2_rc_refp / p2_rc_refn (ns)
     - <= 1
     - 0.50 / 0.55
     - 0.50 / 0.55 (ss_cold, schematic switches)
   * - vin_ron_spread (kOhm)
     - <= 0.8
     - 0.64
     - 0.64 (ss_cold, schematic switch)
   * - cs2_sample (mV)
     - <= 1
     - 0.268
     - 0.156 (tt)
   * - cmp_decision (ns)
     - <= 5
     - 1.20 (ss_cold)
     - 1.98 (ss_cold)
   * - cmp_offset, mean -/+ 3 sigma (mV)
     - +-50
     - -21.4 / +22.3
     - -17.1 / +22.5
   * - cmp_noise (uV rms, estimate)
     - <= 1000
     - 560
     - 465 (ff_hot)
   * - clk_nonoverlap / clk_lost (ns)
     - >= 0.3 / <= 3
     - 0.50 / 1.05
     - 0.50 / 1.05 (schematic clock generator)
   * - deadband_fast / deadband_slow (FS, not met)
     - <= 0.0001
     - 0.0002 / 0.0002
     - 0.0002 / 0.0002 (tt)
   * - x1_swing (FS)
     - <= 1
     - 0.67
     - 0.68 (tt)

Every row that was met before is still met. The drawing costs most in the comparator's decision time (its
track wiring) and in OTA2's loop margin, and the settling at ss_cold lost 0.6 ns. The switch rows and the
clock rows run benches of cells that are still schematics (the switch bench holds the switch subcircuits
alone), so they do not move.

A first CI run of the drawn cells read cs2_sample at 0.943 mV at ss_hot against 0.268 mV before. Runs of
main_fast at ss_hot with each cell in turn on its schematic traced it to the bench, not to the sampling: int1's
drawn p1 line carries about 64 fF (29 fF to p2 and 20 fF to p2d beside it), which delays p1 by 25 ps and
slows its edge by 20 ps. The deck read e2 0.1 ns before the p1 midpoint through a time printed with six
digits, which after 10 us snapped to a 0.1 ns grid, and in three cycles the point fell inside the edge,
where the top-plate switch's kick differs between the two transmission gates. Read 0.3 ns before the edge in
every one of the 191 cycles, the error was at most 59 uV. The deck now reads e2 where p1 starts to fall (95 %
of the supply) by a crossing, with no printed time.

CI time
-------

With the extracted OTA1 the CI's runs would have come to about 200 CPU-minutes, an estimate from single runs
at tt on this machine (main_fast 15.6, main_slow 19.0 and stability 24.4 CPU-minutes, ota1_gain 5.8 and
settle_fast 4.7).
The stability deck holds seven OTA1 copies (the integrator and six fixtures), which all sit in its clocked
transient. Each long deck was shortened and checked against its earlier setting at the same corner:

.. list-table:: Deck settings for CI time (extracted OTA1, ``signoff sim signoff/atrivo.toml BENCH --corner CORNER -j 1``)
   :header-rows: 1

   * - Bench
     - Change
     - Figure before / after
     - CPU-s before / after (tt)
   * - settle_fast
     - step bound 20 ps to 100 ps
     - 16.226 / 16.237 ns (tt), 21.450 / 21.453 ns (ss_cold)
     - 280 / 76
   * - ota1_alone
     - step bound 20 ps to 100 ps
     - 14.07 / 14.07 ns (tt)
     - not kept / 28
   * - ota1_gain
     - step bounds 0.1 / 0.5 ns to 0.5 / 5 ns (fast / slow pass)
     - 43.131 / 43.132 dB (tt), 41.203 / 41.196 dB (ss_hot)
     - 348 / 171
   * - stability
     - reltol 1e-4 to 1e-3 from the clocked transient on, step bounds 0.5 / 0.2 ns to 2 / 0.5 ns
     - every phase margin within 0.005 deg, kick settling within 0.6 ns (tt)
     - 1462 / 543
   * - main_slow
     - reltol 1e-4 to 1e-3
     - mean error 3.19e-5 / 3.08e-5 FS, power 0.20706 / 0.20707 mW (tt)
     - 1141 / 625
   * - main_fast
     - reltol 1e-4 to 3e-4
     - same bitstreams and power; Cs2 sample error 0.220 / 0.268 mV (tt), 0.100 / 0.076 mV (ss_cold)
     - 937 / 582

A step bound of 1 ns in main_fast saved only 8 % and a reltol of 1e-3 there moved the Cs2 sample error by
0.13 mV, so main_fast keeps 0.5 ns and takes 3e-4. A coarser ota1_gain (1 / 10 ns) saved nothing more.
Before the model's benches the CI run took 22 minutes of wall time and 125 CPU-minutes.

The benches of the model and the decimator first added 78 CPU-minutes: the first CI run with them
(``.ci/run`` in a fresh clone with an empty HOME, 8 cores) took 203 CPU-minutes, over the 200 that CI may
use. Two changes brought it down:
the agree bench runs its three whole-modulator records at reltol 1e-3, which gave the same 220 bits as 3e-4
at tt in 387 against about 580 CPU-seconds a record, and ota2_gain runs only the pass of its mode for the
model. The CI run of 2026-12-25 on the commit that brought them (f53bb8f) took 30 minutes 28 seconds of wall time and
182 CPU-minutes (10870 s user and 56 s system), with make test's part at 1826 s (spec 1503 s, faults 286
s). The CI run of the next commit (a9b1d41), which changed only the model's defaults and comments, gave the
same values in every row and took 28 minutes 51 seconds and 174 CPU-minutes (10403 s user and 55 s
system), with make test's part at 1729 s. Its longest bench is agree at tt: run alone (``signoff sim signoff/atrivo.toml agree --corner tt -j 1``,
OTA1's extraction included) it took 23.5 CPU-minutes in 7 minutes 20 seconds, three records side by side
with the block decks. The longest single process is main_fast at ff_hot, about 10 minutes. On a
2-core machine 174 to 182 CPU-minutes would take about 87 to 91 minutes of wall time with both cores busy
(an estimate; CI was not run on 2 cores).

With OTA1, OTA2, int1, int2 and the comparator drawn and simulated from their merged netlists, the CI run of
9603ccf (``.ci/run`` in a fresh clone with an empty HOME and TERM unset, 8 cores, AMD EPYC) took 19 minutes
48 seconds of wall time and 121.9 CPU-minutes (7239 s user and 72 s system), with make test's part at 1186 s.
That is 45 and 52 CPU-minutes less than the last two runs before drawing (166.8 and 174 CPU-minutes),
although four analog configurations and two faults were added. The table gives each bench's CPU time in that run, summed over its corners, from the
processes' own counters sampled every 2 s (processes shorter than that, such as the DRC, LVS and extraction
runs and the Verilator builds, are left out: the table adds up to 112 of the 122 CPU-minutes).

.. list-table:: CPU time a bench, CI run of 9603ccf (AMD EPYC)
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-s
   * - main_fast
     - 4 corners
     - 1530
   * - stability
     - 4 corners
     - 951
   * - agree
     - tt (three records and the model)
     - 927
   * - sndr_slow
     - 4 corners
     - 435
   * - sndr_fast
     - 4 corners
     - 413
   * - ota1_gain
     - 4 corners
     - 379
   * - main_slow
     - tt
     - 370
   * - coefficients
     - 4 corners
     - 170
   * - fault cg_route_over_t1 (coefficients)
     - 4 corners
     - 168
   * - fault cg_swapped (coefficients)
     - 4 corners
     - 162
   * - settle_fast
     - 4 corners
     - 146
   * - comparator
     - 4 corners
     - 139
   * - comparator_offset
     - 20 samples at tt
     - 121
   * - decim_flow
     - once
     - 120
   * - fault ci1_two_units (sndr_fast)
     - tt
     - 109
   * - ota2_gain
     - 4 corners
     - 103
   * - clockgen
     - 4 corners
     - 74
   * - fault bias_no_startup (bias_start)
     - 4 corners
     - 65
   * - bias_start
     - 4 corners
     - 61
   * - int1 coefficients (``signoff/int1.toml``)
     - tt
     - 41
   * - int2 coefficients (``signoff/int2.toml``)
     - tt
     - 38
   * - comparator_noise
     - 4 corners
     - 37
   * - comparator (``signoff/comparator.toml``)
     - tt
     - 33
   * - ota1_offset
     - 20 samples at tt
     - 28
   * - fault cff_same_side (pm_fast)
     - 4 corners
     - 23
   * - pm_fast, pm_slow
     - 4 corners each
     - 19, 19
   * - ota1_alone (``signoff/ota1.toml``)
     - 4 corners
     - 14
   * - decim_bench and its fault
     - once each
     - 10, 10
   * - ota2_alone (``signoff/ota2.toml``)
     - tt
     - 4

The CI run of the next code commit (d0143f7), which moved one piece of the drawing scripts into
``layout/draw.py`` with every GDS shape unchanged, gave the same value in every row in 18 minutes 36 seconds
and 115.0 CPU-minutes (6832 s user and 67 s system).

The longest bench is main_fast (about 6 CPU-minutes a corner), and the longest single run is agree at tt
(15.5 CPU-minutes, three records side by side). On a 2-core machine 122 CPU-minutes would take about 61
minutes of wall time with both cores busy (an estimate; CI was not run on 2 cores).

Real-number model
-----------------

``model/atrivo_model.sv`` is the loop in SystemVerilog reals, one update a clock, with every parameter from
block simulations at the corner. In FS units (0.5 V differential) it runs

::

    x1[n+1] = x1[n] + S1( (p1(x1) - 1) x1 + a1 (u_s + e1 - v) - g x2 + e_g )
    x2[n+1] = x2[n] + S2( (p2(x2) - 1) x2 + b2 x1 - c2 v + e2 )
    v[n+1]  = sign( x2[n+1] + (offset + 50 mV)/FS + e_cmp )

- a1, g, b2 and c2 with their signs come from the transistor integrators, so the linear settling error and
  the charge-transfer scale s = 1/(1 + 1/(A beta)) are in them.
- p = (1 + 1/A)/(1 + 1/(A beta)) is each integrator's leak, with beta1 = 0.75 and beta2 = 0.55 from the
  capacitors. OTA1's 1/A is a quartic in its output volts, fitted to the staircase steps. OTA2's is
  1/A_swing - (1/A_swing - 1/A_idle) sech^2(v/2w), with the idle and swing gains of the ota2_gain deck and
  w = 1.4 kT/q.
- S1 and S2 are the settling of each OTA in the integrating phase (p2 wide, time constant tau and slew rate
  SR). The measured coefficients already hold the linear error, so a step is first scaled up by
  1/(1 - exp(-T/tau)). A step beyond SR tau slews until SR tau is left, which then decays with tau.
- u_s is the input as Cs1 takes it when p1d opens, each side late by Ron(V) Cs1 of its input switch, with
  Ron read at 0.35, 0.475, 0.6, 0.725 and 0.85 V.
- e1 holds the sampled kT/C of Cs1 (4 kT/Cs1, both plates in both phases) and OTA1's noise referred to the
  input through (1/beta1 - 1)/a1 = 1.33. OTA1's white part is sampled through the closed p2 loop, so its
  variance is S_th/(4 tau1). Its flicker part K/f is a sum of eleven first-order sections, two a decade from
  fs/2^19 up, each of variance K ln(sqrt 10), which adds to K/f across their span. It keeps its 1/f shape in
  the slow band, where white samples of the same variance would put about a 28th of the power.
- e_g is the kT/C of Cg into x1, e2 that of Cs2 and Cd2 into x2, and e_cmp the comparator's noise.
- The comparator offset is the one that the offset deck bisects at the corner (no mismatch) plus 50 mV, the
  cmp_offset row's bound for the untrimmed mismatch. It moves x2 only, and reaches the input as
  (g/a1) x offset, 0.0005 FS at 50 mV, a DC offset.

OTA noise is an estimate from ``.noise`` and is printed as ``ota1_thermal_estimate_v2_hz`` and
``ota1_flicker_estimate_v2``. OTA2's noise and the CMFB's are left out: stage 2 is noise-shaped by the first
integrator and the CMFB acts on the common mode. The random numbers come from the model's own xorshift64*
generator and Box-Muller, seeded by ``+seed`` (20261225), so Icarus and Verilator give the same bitstream.

The sndr_fast and sndr_slow command benches (``python3 -m model.sndr MODE``) run these decks at the corner
through the header and netlist that signoff gives them, with OTA1 extracted and the rest on schematic:

.. list-table:: Block decks of the model (one run of each at every corner and mode)
   :header-rows: 1

   * - Deck
     - What it gives the model
     - CPU-s at tt
   * - ``model_integrators``
     - one clocked transient of both integrators: a1, g, b2, c2, the p2 width, tau and SR of both OTAs from
       a 0.25 V and a 0.19 V step, and OTA1's gain over 15 staircase steps across +-0.5 V
     - 93 fast, 120 slow
   * - ``ota2_gain``
     - OTA2's gain near zero output and at 0.25 to 0.35 V, the mode's pass alone
     - 13 fast, 9 slow
   * - ``model_ota1_noise``
     - OTA1 open loop with its bias and CMFB, ``.noise`` input-referred: S_th (2 to 8 MHz) and K (10 Hz to
       1 kHz)
     - 1
   * - ``model_switch``
     - the input switch's Ron at five voltages and the unit Cs1 at the corner's MIM
     - under 1
   * - ``comparator_offset``, ``comparator_noise``
     - the comparator's trip point and its ``.noise`` estimate
     - 21

The model then runs in Verilator for a -6 dBFS tone at bin 597 of 2^18 points after 1024 cycles (36.4 kHz
fast, 4.6 kHz slow, below a third of the band, Hann window), and for the dead-band scan. At tt sndr_fast
also runs a record of 2^16 points (bin 149) in both Verilator and Icarus and prints the bits in which the
two differ (row model_simulators, 0 in the CI run).

.. list-table:: Model parameters and figures by corner (CI run of 2026-12-25, ``signoff run signoff/atrivo.toml``
   in ``.ci/run``, extracted OTA1, OTA1 noise an estimate)
   :header-rows: 1

   * - Mode, corner
     - a1 / g / b2 / c2
     - tau1, SR1
     - OTA1 at 0 / OTA2 idle, swing (dB)
     - S_th, K (OTA1)
     - SNDR, SFDR (dB)
     - Dead band (FS)
   * - fast, tt
     - 0.2477 / 0.00130 / 0.4902 / 0.2452
     - 1.18 ns, 0.43 V/ns
     - 43.6 / 49.9, 41.1
     - 4.5e-17, 2.7e-11
     - 70.92, 84.84
     - 0.0002
   * - fast, ss_cold
     - 0.2481 / 0.00132 / 0.4898 / 0.2449
     - 2.71 ns, 0.17 V/ns
     - 44.4 / 49.0, 41.0
     - 4.4e-17, 2.2e-11
     - 71.52, 84.28
     - 0.0003
   * - fast, ss_hot
     - 0.2478 / 0.00132 / 0.4898 / 0.2446
     - 1.81 ns, 0.17 V/ns
     - 42.9 / 46.5, 39.9
     - 6.2e-17, 3.4e-11
     - 71.23, 88.00
     - 0.0002
   * - fast, ff_hot
     - 0.2472 / 0.00130 / 0.4921 / 0.2455
     - 0.78 ns, 0.69 V/ns
     - 43.2 / 50.4, 41.2
     - 4.7e-17, 3.3e-11
     - 70.65, 84.55
     - 0.0002
   * - slow, tt
     - 0.2480 / 0.00132 / 0.4897 / 0.2452
     - 2.31 ns, 0.50 V/ns
     - 44.3 / 50.2, 42.7
     - 9.1e-17, 2.3e-11
     - 71.26, 85.85
     - 0.0002
   * - slow, ss_cold
     - 0.2484 / 0.00131 / 0.4890 / 0.2450
     - 8.86 ns, 0.25 V/ns
     - 45.3 / 49.9, 42.8
     - 9.2e-17, 1.9e-11
     - 71.99, 84.67
     - 0.0002
   * - slow, ss_hot
     - 0.2479 / 0.00131 / 0.4883 / 0.2445
     - 3.83 ns, 0.24 V/ns
     - 43.2 / 47.1, 41.4
     - 1.3e-16, 3.0e-11
     - 70.88, 84.23
     - 0.0002
   * - slow, ff_hot
     - 0.2476 / 0.00134 / 0.4912 / 0.2454
     - 4.61 ns, 0.77 V/ns
     - 44.1 / 50.7, 42.5
     - 9.3e-17, 2.7e-11
     - 71.39, 85.22
     - 0.0002

S_th is in V^2/Hz and K in V^2, both input-referred. The comparator's systematic offset is 0 or -0.016 mV
and its noise estimate 403 to 560 uV. OTA2 settles with tau2 of 1.8 to 3.4 ns fast and 3.0 to 9.1 ns slow,
and the fast p2 is 30.4 to 30.8 ns wide. The worst SNDR is 70.65 dB in fast mode at ff_hot and 70.88 dB in
slow mode at ss_hot, above the 70 dB limit but short of the 71.5 dB of the budget (listed as the design
target ``sndr_budget`` in the pending list). The quantization noise alone (every noise source off, tt fast
parameters, 2^16 points) gives 72.0 dB at this tone, against 73.0 dB in the ideal loop's mean over six
tones. The record is 2^18 points: over six seeds the SNDR at ff_hot fast spread by 0.19 dB (standard
deviation, mean 70.57 dB) against 0.44 dB with 2^16 points, and the longer record counts the flicker noise
down to 61 Hz in fast mode and 7.6 Hz in slow mode. x1 peaks at 0.67 to 0.68 FS and x2 at 0.59 to 0.60 FS.

Dead band
~~~~~~~~~

The dead band is the largest DC input of 0.00005, 0.0001, 0.00015, 0.0002, 0.0003, 0.0004, 0.0005, 0.0007
and 0.001 FS, of either sign, whose bitstream mean over 2^18 cycles stays below half of it (0.00005 FS
when none does). The scan holds
the comparator's systematic offset alone, because its mismatch offset moves the loop's zero by (g/a1) x
offset without widening the band. The model gives 0.0002 FS at tt in both modes (0.0002 to 0.0003 FS over
the corners, CI run), against the 0.0001 FS target, so rows deadband_fast and deadband_slow stay open. The
ideal loop of ``model/ideal_loop.py`` scanned positive inputs only, from 0.0001 FS up, and read 0.0001 FS
with the same gains. Scratch runs of the model with the tt fast parameters of an earlier run of the same
decks (not kept) show what sets the band:

.. list-table:: Dead band of the model at tt fast, one change at a time (scratch runs)
   :header-rows: 1

   * - Change
     - Dead band (FS)
   * - none
     - 0.0002
   * - every noise source off
     - 0.0002
   * - a1, g, b2, c2 at their design values
     - 0.0002
   * - OTA1 flat at 42.6 dB
     - 0.0002
   * - OTA2 at 60 dB near zero output
     - 0.0002
   * - OTA1 at 60 dB
     - 0.00015

Neither the noise, nor the measured coefficients, nor OTA2's gain near zero moves the band, and OTA1 at
60 dB narrows it only to 0.00015 FS, so the resonator g = 0.0013 itself sets most of it. A smaller g costs
SQNR, which the 0.65 dB of SNDR margin at ff_hot cannot pay, so the band stays at 0.0002 FS.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The agree bench (``python3 -m model.agree``) runs the main_fast deck at DC 0, +0.3 and -0.5 FS, three
ngspice processes side by side, while the block decks run for the model. The model then runs 20 start-up
and 200 measured cycles at each bench input (read from the record, as main_fast does), and the bench prints
the largest difference of the bitstream means.

In the CI run the transistor records read means of exactly 0, +0.3 and -0.5 over their 200 cycles, and
so did the model, so agree is 0.0000 FS (limit 0.03 FS). Because the bench reads bitstreams only, its
records run at reltol 1e-3, which gave the same 220 bits as main_fast's 3e-4 at tt in two thirds of the
CPU time. It takes about 23.5 CPU-minutes.

Running it
~~~~~~~~~~

``make sndr MODE=fast`` (or slow) runs the sndr bench at tt through ``signoff sim`` into
``build/sndr/MODE/signoff`` and then ``python3 -m model.sweep``, which takes the parameters of that run and
writes ``build/sndr/MODE`` with the -6 dBFS spectrum, SNDR against input level from -80 to 0 dBFS in 2 dB
steps, the peak SNDR, the dynamic range (from the levels at or below -40 dBFS, extrapolated to 0 dB SNDR)
and the overload level (where SNDR falls 6 dB below its peak). ``make sndr`` runs both modes.

.. list-table:: Model sweeps at tt (``make sndr`` in a fresh clone of the CI commit, 2026-12-25)
   :header-rows: 1

   * - Mode
     - SNDR, SFDR at -6 dBFS (dB)
     - Peak SNDR (dB) at level (dBFS)
     - Dynamic range (dB)
     - Overload (dBFS)
   * - fast
     - 70.92, 84.84
     - 71.50 at -4
     - 76.9
     - -1.8
   * - slow
     - 71.26, 85.85
     - 71.57 at -4
     - 77.0
     - -1.8

At 0 dBFS the SNDR falls to about 43 dB in both modes. ``make sndr MODE=slow`` took 3 minutes 28 seconds in
all and ``make sndr`` 6 minutes 8 seconds, almost all of it the block decks.

Decimator
---------

The bitstream is filtered and decimated by 16 in a sinc3 filter, ``rtl/atrivo_decim.sv`` (module
``atrivo_decim``), synthesised to sg13g2_stdcell. It runs on the modulator clock and gives one 13-bit
signed word every 16 clocks, which is 1 MHz in fast mode and 125 kHz in slow mode, four times the Nyquist
rate of OSR 64.

.. list-table:: Ports of atrivo_decim
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - in
     - 1
     - Modulator clock, 16 MHz (fast) or 2 MHz (slow)
   * - rst_n
     - in
     - 1
     - Reset, active low, asserted asynchronously and released synchronously with the rising edge of clk
   * - bs
     - in
     - 1
     - Bitstream, 1 = +1 and 0 = -1, sampled on the falling edge of clk
   * - dout
     - out
     - 13
     - Filter output, two's complement, -4096 to +4095, held from one strobe to the next
   * - dout_valid
     - out
     - 1
     - High for one clock in every 16, from the rising edge that loads a new dout

The filter is H(z) = ((1 - z^-16) / (1 - z^-1))^3, 46 taps with a sum of 4096. Three integrators run at
the clock rate and three combs at the output rate, all in 14-bit two's complement that wraps. Every true
output lies between -4096 and +4096 and fits in 14 bits, so the wrapped integrators still give exact comb
outputs. Only +4096 (46 ones in a row) leaves the 13-bit range. It shows as bits 13 and 12 differing and is
held at +4095. The word that goes out with a strobe at rising edge e is the sum of h[j] x[e - 3 - j] over
the 46 taps, where x[n] is the bit integrated at rising edge n (+1 or -1). The newest bit of a word was
therefore sampled on the falling edge 3.5 clocks before its strobe.

The comparator changes BS shortly after the rising edge of CLK (clkc follows p2d) and holds it until its
next decision, so the decimator takes bs on the falling edge, in the middle of that window, and the rest of
the logic runs on the rising edge. The half-period path from bs into that register is the worst setup
path, with about 23 ns of slack when bs arrives 8 ns after the rising edge.

Reset clears the integrators, the combs, the phase counter, dout and dout_valid. The input register is data
only and carries no reset. rst_n must be released synchronously with the rising edge of clk, from the
system's reset synchroniser. The first strobe comes on the 16th rising edge after the release. The window
starts with zeros at the release, so the first three words cover part of it, and the fourth is the first
full word.

Testbench
~~~~~~~~~

``tb/atrivo_decim_tb.sv`` drives the decimator from the real-number model (``model/atrivo_model.sv``, its
built-in typical parameters and -6 dBFS tone, no plusargs). Its bs changes 2 ns after each rising edge, as
the comparator's does, and the outputs are read on the falling edge. The bench:

- computes the 46 taps by convolving three rows of 16 ones, keeps the bits that the decimator integrated,
  and compares every word with the direct convolution of the last 46 of them, saturated like the RTL;
- checks that dout_valid is high on exactly every 16th rising edge after the release, and counts a missing
  or extra strobe as a failure;
- runs the model for 65536 clocks, resets the decimator in the middle of the stream, then drives runs of 128
  zeros, 128 ones, 100 zeros, 100 ones and 128 zeros, and compares the 36 words they give with typed-in
  values (worked out apart from the bench) that include -4095, -4096, +4094 and the held +4095;
- counts every output bit that is x or z at each falling edge from the first clock on, through both resets
  (only Icarus can see them).

``tb/decim_bench.sh`` is the decim_bench command. It lints the RTL with Verilator (-Wall, warnings counted),
builds and runs the bench in Icarus Verilog 13 and in Verilator 5 (``--binary --timing``, two build jobs)
under ``$SIGNOFF_DIR``, and prints failures (mismatched words of both simulators together) and
unknown_outputs (from Icarus). It exits non-zero when a source is missing, a build or a run fails, or a
count is missing from a log. Rows decim_bench and decim_reset judge those two figures.

The planted fault ``decim_no_saturation`` drops the saturation. On a copy with the patch applied, decim_bench
gave failures = 16, which are the eight words of +4096 in the long runs of ones, read as -4096 by each
simulator.

Flow
~~~~

``flow/decim_flow.sh RUN_FOLDER`` runs the kit's stock OpenROAD flow (``$FLOW_HOME``, platform ihp-sg13g2,
targets finish and drc) with ``flow/config.mk`` and ``flow/atrivo_decim.sdc``. Every file it writes,
temporary files included, stays under the run folder, and it clears an earlier run there first. The
settings follow the kit's notes:

- CORNERS = slow fast, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) sg13g2_stdcell libraries,
  and HOLD_SLACK_MARGIN = 0.1 ns, so that the flow repairs both corners.
- The SDC sets a 62.5 ns clock, set_timing_derate -early 0.95 and -late 1.05, a setup uncertainty of
  0.25 ns and a hold uncertainty of 0.05 ns. bs arrives 0.5 to 8 ns and rst_n up to 12.5 ns after the
  rising edge, and the outputs are budgeted 12.5 ns.
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100 for the Liberty fanout limit of 8, tracks at 0.48 um in x
  and 0.42 um in y on Metal1 to Metal5, a global routing adjustment of 0.3, and fill without decap cells.

A hook at the end of the flow (``flow/final_report.tcl``) writes the worst setup and hold slack of each
corner, the antenna nets and the unrouted nets. The decim_flow command reads that report, the router's DRC
report (checked against the count in its log), and the KLayout DRC of the GDS with the kit's minimal deck.
The deck's density and coverage rules (15 markers on the block, for Activ, GatPoly and each metal) belong to
the filled chip and are printed apart as density_markers. violations is the sum of the router's markers,
the deck's other markers, the antenna nets and the unrouted nets. A missing report or an unreadable line
stops the command with no figure.

A CI run on a clean clone of an earlier commit failed only because synthesis never ended: yosys sat reading
yosys-abc's output while yosys-abc waited on its input, both idle, for 13 minutes, and the three decimator
flow rows then errored. 64 standalone repeats of the same synthesis step did not hang. It is the pipe
deadlock of OpenROAD-flow-scripts issue "yosys-abc deadlocks on Ubuntu 24.04 (glibc 2.39) when invoked via
pipe", and here its cause was found. yosys waits for ABC to echo the line "source <folder>/abc.script".
With TERM unset, as in CI, ABC's line editor wraps an echo longer than 80 columns, and yosys never sees the
line. The synthesis step hung every time with TERM unset and the CI clone's run folder as its temporary
folder (an 87-character script path), and never with TERM set or with a short folder. The first CI run of
this change hung in all three attempts of the watchdog below for that reason.

``flow/decim_flow.sh`` therefore gives the synthesis step a short temporary folder of its own in /tmp
(``mktemp -d /tmp/decim.XXXXXX``, a 60-column echo), removed on exit. It also runs the step in a process
group of its own and polls the CPU time of that group every 5 s. A group that has used no CPU for 24 polls
(2 minutes) is taken as hung, stopped and run again from a clean folder, three times at most, and a third
hang fails the bench. The number of attempts is printed as synth_attempts. A slow machine does not trip the
watchdog, since a working synthesis always uses CPU. With TERM unset and a run folder of 85 characters the
bench ran with synth_attempts = 1 and the same slacks as before (23.083 and 0.1207 ns).

Timing the routed netlist at one corner at a time in OpenSTA (its own SDC and SPEF) gave the same slacks at
the slow corner and 23.091 / 0.126 ns at the fast corner, within 10 ps of the flow's figures with both corners loaded.

Results
~~~~~~~

From ``signoff sim signoff/atrivo.toml decim_bench --corner tt`` and ``signoff sim signoff/atrivo.toml
decim_flow --corner tt`` (``make decim``) on the merged model:

.. list-table:: Decimator figures
   :header-rows: 1

   * - Figure
     - Value
     - Row and limit
   * - Mismatched words, Icarus and Verilator (4133 words each)
     - 0
     - decim_bench, at most 0
   * - Unknown output bits after reset (Icarus)
     - 0
     - decim_reset, at most 0
   * - Worst setup slack, slow / fast
     - 23.177 / 23.083 ns
     - decim_setup, at least 0
   * - Worst hold slack, slow / fast
     - 0.371 / 0.121 ns
     - decim_hold, at least 0
   * - Router DRC, KLayout DRC, antenna nets, unrouted nets
     - 0, 0, 0, 0 (and 15 density markers)
     - decim_route, at most 0
   * - Cells (without fill), area, utilisation
     - 907, 13550 um^2, 42 %
     -
   * - Flip-flops, clock buffers, repair buffers
     - 103, 25, 59
     -
   * - Die
     - 214.8 x 214.8 um
     -
   * - CPU time (user and system), decim_bench / decim_flow
     - 36 s / 171 s
     -

The flow's power report at the 16 MHz clock gives 0.44 mW at the slow library corner and 0.68 mW at the
fast one. It uses OpenSTA's default switching activity, not a simulated bitstream, so it is an estimate that
no row judges. The specification's power rows cover the modulator alone.

Design failures
---------------

- The mid-supply transmission gates were first drawn at L = 0.13 um. At ss_cold their Ron reached 4.7 kOhm
  near 0.6 V because both devices sit close to threshold there. L = 0.3 um lowers Vth and brings the worst
  case to about 2 kOhm at equal width, so every mid-supply and input gate uses L = 0.3 um.
- The NAND latch first hung directly on the StrongARM outputs and loaded the two sides unequally, depending
  on its state. At ss_cold a +1 mV input after a -100 mV cycle resolved the wrong way. Two isolating inverters
  a side fixed it, and +-1 mV now resolves in 1.2 ns.
- A delay chain of L = 0.5 um gave a 0.72 ns p1d delay, so the chain uses L = 0.3 um. The first 8u/16u line
  drivers drew 63.5 uA at tt, above the 60 uA budget, and were cut to 5u/10u.
- Without its start-up device the bias reference still leaves zero current through leakage, because its loop
  gain at very low current is K = 4. It is slow only when cold (708 us at ss_cold, 14.7 us at tt), so the
  planted start-up fault is caught at ss_cold.
- The VCMI follower has an output resistance near 11 kOhm, so the mean top-plate current moves VCMI by about
  15 mV. The whole-modulator runs tolerate it, and a lower impedance needs a second gain stage.
- ngspice found no operating point for the whole modulator in slow mode at tt (source stepping stops at a
  singular matrix in the bias cell) nor in fast mode at ss_cold, and a ``.nodeset`` on OTA1 did not help. The
  main decks now find it with ngspice's transient operating point with the supplies ramped (``optran 0 0 0
  10n 6u 2u`` in fast mode, ``optran 0 0 0 1n 10u 4u`` in slow mode, where the shorter ramp failed at tt with
  the final OTAs), and the 20 start-up cycles run from there.
- OTA1 first settled the 0.3 V step at ss_cold in 33.6 ns. The p2 kick drives the summing node 0.35 to 0.45 V
  off, x1 first moves 0.26 to 0.37 V the wrong way, and the starved drain falls to 0 V and must recharge Cff.
  A 1.5 times larger tail (slew current) brought it to 22.75 ns, inside the 25 ns limit. The 19 ns design target
  at ss_cold and ss_hot is still missed after these recorded attempts: 4u/1u mirrors with a tenfold Cff (30.1
  ns), a source-follower clamp on the starved drain (33.5 ns and 4 dB of gain lost to leakage), tail 18 x IB
  (21.6 to 21.8 ns), a weak-inversion clamp (22.8 ns), R of 3.2k, 5.4k and 7.2k (21.8, 21.5, 21.3 ns), and Cff
  of 0.6 pF (25.0 ns). A clamp fails because the falling drain is what pulls the opposite output along
  through Cff.
- The bleed ran 15 to 33 % above its ratio because its reference diode was a single 4u finger against wider
  bleed fingers, and the narrow-width threshold shift left 2.3 uA in the mirror at ss_cold in slow mode. The
  reference and the bleed now share 4u fingers and track within 5 %.
- Holding the floating SC nodes for the loop-gain benches with 100 GOhm resistors failed: a few pA of gate
  leakage moved a node by about 0.45 V and turned the input pair off. The AC fixtures hold them through
  100 H or 1 GH inductors, which are open at the loop frequencies, and every deck prints the common-mode
  levels so a wrong bias shows.
- Larger OTA1 tails made the operating point search fail at ss_cold. The clocked OTA1 decks give ngspice a
  starting guess (``.nodeset``) for the OTA1 drains, gates and tail, which leaves the result unchanged (43.1046
  against 43.1049 dB at tt).
- The first stability bench ran two clocked transients in one deck, and the second stopped with "timestep too
  small" on the 100 H holds. One clocked transient with MODE switched inside it, with 1 kOhm across each hold
  during transients, fixed it.
- With the switches static, each fixture OTA's output common mode is an open-loop node, and at ss_cold the
  transient's ctrl level railed it and read every phase margin as 0. A bench-only servo now corrects ctrl for
  the output common-mode error at DC only.
- With 4u x 2u OTA2 mirrors, ten times their gate capacitance would be about 0.55 pF, which leaves a slow
  doublet. The mirrors were shrunk to 2.6u x 1.3u (same W/L), so the 0.22 pF Cff is ten times their gate
  capacitance.
- The coefficient bench first left x1 at 0.085 FS after start-up (0.2 FS at ss_cold), which pushed x2 out of
  range and read g = -0.0049. Starting both integrators at zero with ``.ic`` fixed it.
- The loop-gain decks first injected a voltage alone at the OTA1 gates, which misread the p1 loop. They now use
  a double (voltage and current) injection.
- The Cs2 sample check first read each side against x1 and found about 1.7 mV at tt. Both sides moved by the
  same amount, so it was the common-mode charge injection of the top-plate switch. The check now reads the
  differential sample against x1 (0.32 mV at tt).

- The first ota2_gain deck read the gain from a +-4 mV ramp over 20 us. Near zero output the boosted output
  pole is about 0.4 us, so the ramp crossed the pair's +-15 mV window in about one time constant and read
  45.4 dB where the output settles to near 50 dB. The deck now steps the input (0, +-20 uV, +-2.0 mV,
  +-2.8 mV), reads each level at the end of its hold at the same clock phase, and uses bench clocks and a
  bench IB2, which also cut its run time from over 8 to about 1.5 CPU-minutes a corner.
- A DC sweep of OTA2 with an ideal common-mode loop (a scratch deck) put the boosted gain near zero at 53.2
  dB at tt with the eight-unit tail and 59.4 dB with the six-unit one. The CMFB's switched refresh capacitors
  load each output like a resistor of 1/(C f), which that sweep leaves out, and ota2_gain with the CMFB
  running reads 49.9 dB for the six-unit tail. The tail was sized from the bench's figures only.
- With the positive-feedback pair in OTA2, the supply-ramp operating point of main_fast stopped with
  "timestep too small" at tt, and without the pair it stopped in three mismatch samples of three. A current
  limiter on the pair's tail let the typical ramp pass but cost 2 dB of boost and failed the same samples.
  The ramp's 10 ns step was the cause: with 2 ns steps every case passes, so main_fast uses 2 ns like
  main_slow (1 ns), and OTA2 carries no limiter.
- The ota1_offset deck first let the OTA1 of the whole bias and clock cells run for several microseconds per
  sample (about 96 CPU-seconds a sample on the extracted OTA1). Bench clocks, a bench IB1 and a 1.5 us
  triangle read the same offset in about 17 CPU-seconds a sample.
- Two p-channel PCells side by side each carry their own pSD, and the gap between them broke pSD.b. Each
  group of p-channel devices now has one pSD rectangle over it.
- Substrate and well ties that cross each other clashed at their ends (CntB.a1 and M1.c1). The tie contacts
  sit on a fixed 0.5 um grid and keep 1.3 um from the strip ends.
- The rppd's pSD came 0.29 um from the vdd rail's n+ tie; the rail was moved up by 0.2 um.
- LVS first failed on the bleed devices, drawn as 15 + 15 and 14 + 14 fingers in their rows, which paired the
  fingers of NB1 and NB2 wrongly. The rows were given 15 + 14 fingers each.
- The ota1_alone bench found no operating point with p1 and p2 both low at the start; its clocks now start
  with p1 high. It first held ctrl at a fixed level, which left the output common mode off VCMO; it now
  holds ctrl at vbref + (CM - VCMO) through 1 GOhm, a bench servo at DC.
- lu_b first read the GDS alone; it now also needs the cell under sign-off and reads the extracted netlist
  that the run gives it, so a layout and a netlist that differ fail.
- The decimator first took bs on the rising edge of clk. The comparator changes BS just after that edge,
  so the register would have raced the comparator's own delay. bs is now taken on the falling edge.
- The first flow charged the 0.25 ns clock uncertainty to hold as well, and the repair put in 170 hold
  buffers. With 0.05 ns for hold the flow adds 59 repair buffers in all, and the hold slack is 0.12 ns at the
  fast corner.
- The bench first read a word cleared by the second reset, which came 2 ns after the rising edge that had
  loaded it, and counted it as a missing strobe. A reset that comes between an edge and its check now
  clears that check too.
- The first decim_bench linted the RTL with warnings as errors. With the saturation fault applied the lint
  stopped the bench with no figure, which is no catch, so the lint warnings are now counted and printed.
- Yosys keeps a cache of the merged Liberty files in the temporary folder. The flow script sets TMPDIR to a
  folder of the run, so nothing of one run is left for the next.
- fdcm_compare on the extracted OTA1 printed no phase margin and no unity-gain frequency in either mode. The
  first AC pass (voltage injection) found its operating point through ngspice's transient fallback, and the
  second (current injection) stopped there at "timestep too small". A reset before the second pass gives it
  the same start as the first, and both modes now print every figure.
- The first OTA1 noise deck took ``.noise`` in the loop network of the pm decks and read 3.2 uV/sqrt(Hz) at
  100 Hz, rising as 1/f^2 below 1 kHz. Its largest sources were the channel and gate-current noise of the
  top-plate switches, which a static analysis holds on into Cs1 at DC. In the circuit that noise is sampled
  kT/C, which the model adds itself, so the deck now takes OTA1 open loop with its bias and CMFB alone and
  reads a clean 1/f below about 600 kHz.
- The settling fit first used ngspice's ``meas ... cross=last`` inside a from/to window, which stopped with
  "out of interval". The deck now writes both outputs and the fit is made in Python.
- The p2 width was first read from the third rise of p2 to its third fall, and the third fall came first (a
  negative width). The fall is now the first one after the rise.
- ``make sndr`` first passed numpy numbers to the model as ``+amplitude=np.float64(...)``, which
  ``$value$plusargs`` does not read, so every level of the sweep ran without a tone. Every plusarg is now a
  plain number, and anything else stops the run.
- With 2^16 points the SNDR moved by about 0.4 dB from seed to seed (70.1 to 71.4 dB at ff_hot fast), as
  much as its margin. The record is now 2^18 points.
- ``make sndr`` first stopped when ``signoff sim`` reported the missed dead band row. The sweep now runs
  whenever the bench has left its parameters.
- Gate contacts on 0.13 um fingers broke Cnt.g and M1.d in int1, int2 and the comparator: the 0.16 um contact
  is wider than the finger, and the gate bar ended at the outer fingers. The scripts widen the poly bar 0.1 um
  past the end fingers for L under 0.16 um and enlarge the Metal1 pad.
- In int1 the Cg PCell's 1.26 um TopMetal1, merged with a 1.64 um strap, left a narrow part (TM1.a), and the
  summing port's pad overhung the end of its bus. The strap now covers the PCell's TopMetal1 inside the MIM,
  and the pad sits inside the bus.
- int2's n-well first came out as a net of its own in LVS: the vdd label sat on the axis where the ring's
  Metal1 stopped 0.2 um short on each half. A Metal1 bridge over the joined ring side fixed it.
- OTA2's single-finger XPA and XPB left a Metal1 piece under the minimum area (M1.d), and its one-finger nbias
  diode a 0.08 um stub (M1.a). The via pad was widened to 0.5 um, and the link from the gate bar covers the
  drain strip's full width.
- OTA2's 10 um rppd (11.2 um tall with its EXTBlock) did not fit over its mirrors within the EXTBlock-to-pSD
  spacing. The resistors stand at x = +-13 um with Metal2 and Metal3 jumpers, and the third ladder rail is
  1 um lower than OTA1's.
- ota2_alone first read 19.1 ns for a 0.237 V step, because the Cs2 top plates floated at the operating
  point, which then converged only by the transient fallback. Holding them at VCMI through 1 GOhm, as in p1,
  gave the 0.296 V step and 14.04 ns.
- An early comparator layout read -16 mV of offset and took 125 ns at -1 mV. The clock line ran near the axis
  beside the inner dn strips only (1.44 fF dn to clk against none on dp). The clock line moved to the cell's
  ends, and the nominal offset is now -0.11 mV.
- The comparator's Metal2 and Metal3 tracks first broke M2.b and M3.b where two lines of one net ran 0.05 um
  apart, and some computed via positions fell off the 5 nm grid. Same-net lines are now checked for overlap
  as well, and positions are rounded to 0.01 um.
- ``klayout -zz -r`` ends with status 0 after ``sys.exit("text")``, so a script that refused its input looked
  like a success. The drawing scripts print the reason and exit with 1.
- The comparator noise deck stalled on the drawn comparator (see the comparator section): its noise copy now
  rests in reset during the transient.
- The first route fault coupled 3.06 fF from one bottom plate onto the other side's t1 and moved g only to
  0.001075, inside the window, because a one-sided coupling moves g by Cp/(2 Ci1). The planted fault draws the
  slip on both sides.
- The decimator's synthesis hung in CI whenever TERM was unset and its temporary folder had a long path,
  because yosys-abc's wrapped echo of its script line never reached yosys (Flow section). The synthesis step
  takes a short temporary folder in /tmp, under a watchdog that repeats a hung step twice.
- With OTA1 simulated from its merged extracted netlist, the planted fault ``cff_same_side``, which patched
  only the schematic, left the netlist that signoff compares with the schematic unmatched, and pm_fast gave
  no value instead of failing. The fault now patches OTA1's schematic and its drawing together, and pm_fast
  reads -16.3 deg at tt with it.
- The first drawn int1 read g 10.6 % high (int1 section): 4.6 % from each Cg bottom plate's route onto its
  own t1, which Cg now allows for, and 6 % from a reading error of the coefficients deck, whose g fit took in
  a cycle where VIN steps.
- Two faults of the drawn network failed in their build when CI planted them side by side: the kit's PCell
  library writes its preprocessed sources under fixed names in the temporary folder and removes them, so one
  drawing removed another's file. Each drawing in ``make layout`` now gets a temporary folder of its own.
- settle_fast found no operating point at ss_cold once Cg was resized (gmin and source stepping failed, and
  a .nodeset on OTA1 did not help). The deck now finds it by a transient with the supplies ramped (optran),
  as the main decks do, at the same CPU time.
