Design notes
============

These notes keep the figures that sized the first circuit, the runs that made them, and every design
failure met on the way with its cause and fix. Unless a line says otherwise, a figure comes from the
schematic (estimated wire loads, no layout) or from the ideal loop in ``model/ideal_loop.py``.

Loop and capacitors
-------------------

The loop equations of the plan were run in ``model/ideal_loop.py`` (``python3 model/ideal_loop.py``, seed
20261225, about 20 s). A finite OTA gain A is modelled as a leaky integrator with the charge-transfer scale
of a parasitic-insensitive stage, with beta1 = 0.75 and beta2 = 0.55.

.. list-table:: Tone at -6 dBFS, 2^17 points, OSR 64, mean of six tones
   :header-rows: 1

   * - Loop
     - max abs x1 (FS)
     - max abs x2 (FS)
     - SQNR (dB)
   * - g = 0, ideal integrators
     - 0.684
     - 0.524
     - 69.6
   * - g = 0.0016, ideal integrators
     - 0.684
     - 0.526
     - 73.5
   * - g = 0.0016, A = 40 dB
     - 0.674
     - 0.497
     - 73.4
   * - g = 0.0016, A = 35 dB
     - 0.662
     - 0.469
     - 72.1
   * - g = 0, A = 40 dB
     - 0.674
     - 0.497
     - 70.2
   * - g = -0.0016 (Cg reversed), A = 40 dB
     - 0.672
     - 0.493
     - 66.0
   * - g = 0.0016, A = 40 dB, sampled kT/C of 1 pF at 85 C
     - 0.674
     - 0.495
     - 72.5

.. list-table:: DC inputs from reset, 16384 steps: max abs x1 / max abs x2 (FS)
   :header-rows: 1

   * - Loop
     - 0
     - +0.3
     - -0.5
     - +0.8
   * - g = 0.0016, ideal integrators
     - 0.255 / 0.252
     - 0.562 / 0.399
     - 0.683 / 0.523
     - 0.850 / 1.115
   * - g = 0.0016, A = 40 dB
     - 0.250 / 0.246
     - 0.540 / 0.365
     - 0.606 / 0.408
     - 0.838 / 0.992

The capacitors follow from these runs and the sampling noise budget:

- Cs1 = 1.003 pF a side (one 25.8 um square MIM unit), because 4kT/(Cs1 OSR) is 17.6 uV rms at 85 C.
- Ci1 = 4 Cs1 (four units), so a1 = 1/4 and x1 peaks at 0.68 FS (0.34 V differential) at -6 dBFS.
- Cg = 6.3 fF (2 um square), so g = 0.0016 and the NTF zeros sit in band.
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

Resonator dead band
-------------------

With v alternating around zero input, g x2 can balance a slow input without a change of sign in x2, so the
bitstream does not move. The ideal loop (2^20 steps after 4096, same script) confirms it:

.. list-table:: Bitstream mean for small DC inputs (FS)
   :header-rows: 1

   * - Input
     - g = 0.0016, ideal
     - g = 0.0016, A = 40 dB
     - g = 0.0016, A = 35 dB
     - g = 0, A = 40 dB
   * - 0.0001
     - 0
     - 0
     - 0
     - 0.000097
   * - 0.0002
     - 0.000177
     - 0
     - 0
     - 0.000198
   * - 0.0003
     - 0.000282
     - 0
     - 0
     - 0.000298
   * - 0.0004
     - 0.000387
     - 0.000380
     - 0
     - 0.000397

Uniform dither at the quantizer input removes the dead band only at +-0.1 FS, where the -6 dBFS SQNR falls
from 73.4 to 68.7 dB. At +-0.05 FS the SQNR is 71.2 dB and the band only narrows to 0.0002 FS. Dither added to
the input does not reach the quantizer as a random level: a binary sequence shaped by (1 - z^-1)^2 at +-0.04
FS (73.2 dB) and a square wave at fs/8 of +-0.05 FS (72.7 dB) leave inputs of 0.0001 to 0.0002 FS at a mean of
exactly zero (same script, last table). The dead band is therefore still open and listed as pending.

Design failures
---------------

- The mid-supply transmission gates were first drawn at L = 0.13 um. At ss_cold their Ron reached 4.7 kOhm
  near 0.6 V because both devices sit close to threshold there. L = 0.3 um lowers Vth and brings the worst
  case to about 2 kOhm at equal width, so every mid-supply and input gate uses L = 0.3 um.
