Design review
=============

These tables keep the findings against the plan, each with its failing case worked in numbers, the
fix that the plan now carries, and the test or run that covers it. No requirement was eased to close a finding.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A Cs2 shared between input and DAC forces a1 = 1/2, and x1 then overruns the OTA.
     - -6 dBFS tone in the ideal loop: x1 reaches 1.36 FS (0.68 V differential). At +0.8 FS DC it reaches 1.4 FS.
     - serious
     - a1 = 1/4 (Ci1 = 4 Cs1) and a separate stage-2 DAC capacitor Cd2 = Cs2/2.
       x1 peaks at 0.68 FS at -6 dBFS.
     - ``model/ideal_loop.py`` prints max x1 and x2 for the tone and at DC 0, +0.3, -0.5, +0.8 FS;
       the ota1_gain staircase walks x1 past 0.5 V.
   * - 2
     - 1:2 FDCM mirrors with a crossed Cff give a net negative load, an inductive diode resonating at
       crossover and a 2:1 doublet.
     - tt fast: CL - Cff = 0.6 pF, closed-loop poles at +5.6 +- j53.5 MHz (unstable); slow about 1 deg.
     - serious
     - 1:1 mirrors. Cff of about ten gate capacitances is then neutral at low frequency. The R Cg corner and
       Cff are placed by the closed-loop poles in both modes.
     - pm_fast, pm_slow; the kick transients of the FDCM comparison bench in both modes.
   * - 3
     - The two switches in series with Cs1 in p2 add a pole as slow as the OTA.
     - ss_cold with 2 kOhm a switch: 4 ns against a 3.5 ns loop time constant, 0.5 % only after 33 to 40 ns.
     - serious
     - (R_DAC + R_top + source) x Cs1 at most 1 ns at ss_cold, about 300 to 500 Ohm a switch.
     - Project rows p2_rc_refp and p2_rc_refn from the switch bench; settle_fast at every corner.
   * - 4
     - The phase-margin budget sat on the p2 loop, but the p1 loop with Cs2 attached crosses higher.
     - 70 deg in p2 leaves 59 to 63 deg in p1 at tt, about 50 deg after corners and extraction.
     - serious
     - 70 deg budgeted on the worst OTA1 loop; every loop is printed and the lowest reported.
     - pm_fast, pm_slow at every corner.
   * - 5
     - Mid-supply switches and the comparator input sit in a dead band at ss_cold.
     - 1.08 V, -20 C: both devices of a minimum-length gate barely conduct from 0.45 to 0.63 V, and Cs2's sample
       misses x1 by up to 0.09 V a side.
     - serious
     - Longer-L gates (lower Vth) sized on the switch bench; a comparator input pair that works at VCMO.
     - Switch bench at ss_cold; project row cs2_sample, which reads Cs2's differential bottom-plate voltage minus x1 as p1 opens in
       main_fast at every corner.
   * - 6
     - The plain (1 - z^-1)^2 loop cannot give 70 dB at -6 dBFS.
     - Ideal 1-bit loop, six tones, 2^17 points: 70.2 dB before any thermal noise.
     - serious
     - Resonator g = 0.0016 (Cg about 6.4 fF) puts the NTF zeros in band: 73.3 dB ideal.
     - ``model/ideal_loop.py`` SQNR with and without g; project row coef_g on transistors; sndr_fast and
       sndr_slow, the real-number model with block parameters at every corner.
   * - 7
     - bias_start could pass a dead reference.
     - A fast ramp seeds the loop through C dV/dt whether or not the start-up works, and a dead output is
       settled at once against its own final value.
     - serious
     - Targets from the DC operating point, currents above half of design, a 1 us ramp, a 1 ms ramp and the
       zero-current state, both modes.
     - bias_start; the planted fault that removes the start-up device.
   * - 8
     - The gain and phase-margin benches had no valid DC operating point.
     - Summing nodes and the CMFB control node float at DC: a singular matrix, or an input at 0 V instead of VCMI.
     - serious
     - Gain from a clocked transient with the real CMFB. The AC probe holds floating nodes at their end-of-p2
       values and prints the common-mode levels.
     - ota1_gain, pm_fast, pm_slow. The patch ``tests/faults/half_l_outputs.patch``, applied to a copy, moved
       ota1_gain from 43.1 to 39.5 dB at tt. It stays above the 35 dB limit, so it is a recorded run and not a
       planted fault of the sign-off.
   * - 9
     - The settling measurement could fail everywhere or pass a dead output.
     - Against the ideal 0.3 V the finite-gain error never enters 0.5 %. Against the record's end a stuck
       output reads 0 ns.
     - serious
     - Final value after 300 ns of held p2; the step must be 0.3 V x A beta / (1 + A beta) within 5 %.
     - settle_fast; the measurement tests (flat, half and reversed steps, truncated and garbled records,
       tau = 5 ns and 3 ns).

Second round
------------

Four more cases against the plan came worked in numbers but not simulated. Each was run here as the
shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The resonator holds a dead band around zero input.
     - With v alternating, g x2 balances a slow input without a change of sign in x2, so inputs up to about
       0.0003 FS leave the bitstream unchanged. The ideal loop with 40 dB OTAs (``model/ideal_loop.py``,
       2^20 steps) gives a bitstream mean of exactly 0 for 0.0001 to 0.0003 FS, and 0.0004 FS with 35 dB OTAs,
       while the loop without g tracks within 3e-6 FS.
     - serious
     - Quantizer-input dither of +-0.1 FS removes the dead band but costs 5 dB of SQNR, and +-0.05 FS
       removes only part of it. Shaped input dither and an fs/8 square wave leave it in place. Narrowed
       to 0.0001 FS in the third round (finding 14).
     - Ideal-loop small-input table; finding 14; rows deadband_fast and deadband_slow in the model.
   * - 11
     - No bench read the resonator on transistors, so a missing or reversed Cg passes every row.
     - The ideal loop with 40 dB OTAs gives 73.4 dB SQNR with g = +0.0016, 70.2 dB without g and 66.0 dB with
       g reversed, while the bitstream mean moves by at most 0.003 FS.
     - serious
     - The coefficient bench steps the transistor integrators and reads a1, g, b2 and c2 with their signs.
       The model reads all four from its own clocked transient at every corner.
     - Project rows coef_a1, coef_g, coef_b2, coef_c2; the planted fault that swaps the Cg connections.
   * - 12
     - The input switch had no on-resistance target.
     - A Ron swing of 4 kOhm over a -6 dBFS tone gives HD3 near -72 dBc at 40 kHz with 1 pF, against the
       -86 dBc budget.
     - serious
     - Ron spread of the input gate at most 0.8 kOhm over 0.35 to 0.85 V at ss_cold. The model is to take Ron
       against voltage, and its test tone is to lie below a third of the band.
     - Project row vin_ron_spread from the switch bench; the model takes Ron at five input voltages, and
       its tone lies at bin 149 of 2^16 (a third of the band is bin 170).
   * - 13
     - The decimator's 13-bit output code was undefined, and a signed reading wraps at positive full scale.
     - A sinc3 filter by 16 has a gain of 4096, so a long run of ones reaches +4096, which reads as -4096 in
       13-bit two's complement.
     - moderate
     - The output is signed and saturates at +4095. The bench is to test long runs of ones and zeros
       against typed-in values.
     - decim_bench, with long runs of ones and zeros against typed-in words; the planted fault
       decim_no_saturation.

Third round
-----------

The review of the first complete circuit and of the changed plan found nine more cases. Each was worked in
numbers before the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The dead band of finding 10 stayed open.
     - The resonator's finite DC loop gain leaves 0.0003 to 0.0004 FS at a mean of zero with 40 dB OTAs, and
       quantizer dither costs 1.7 dB or more, which the SNDR budget cannot pay.
     - serious
     - A positive-feedback pair on OTA2's outputs raises its gain near zero output to 46.5 to 50.7 dB, and g
       falls to 0.0013. The band is 0.0001 FS at every corner in both modes, with the circuit's gains.
     - Dead-band table of the design notes (ideal loop with the ota1_gain and ota2_gain figures); project row
       ota2_boost keeps the pair 25 % from latching. The real-number model with every block parameter and
       noise source reads 0.0002 FS at tt, so rows deadband_fast and deadband_slow stay open.
   * - 15
     - An SQNR judged at the idle gain hides the loss at the tone's swing.
     - With g = 0.0008 and the 41 to 43 dB that the OTAs keep at 0.34 V, the SQNR falls 0.6 to 0.7 dB and the
       budget closes at 71.0 dB against 71.5 dB.
     - moderate
     - The model takes each OTA's gain against its output. The SNDR budget is restated at g = 0.0013 with the
       swing gains and closes at 71.5 dB at the worst corner.
     - ``model/ideal_loop.py`` (per-stage gain against swing); budget table of the design notes; sndr_fast
       and sndr_slow, whose model takes OTA1's gain against swing from a staircase and OTA2's near zero and
       at its swing.
   * - 16
     - Longer mirror devices would raise the gain but break settling.
     - Through the FDCM rule they double Cff, which puts settle_fast at ss_cold near 28 ns against 25 ns.
     - moderate
     - Ruled out. The gain comes from a pair with its own tail, and settle_fast at ss_cold ran at every
       attempt.
     - settle_fast at ss_cold, recorded with each attempt in the design notes.
   * - 17
     - A smaller g moves the measured coefficient out of coef_g's window.
     - The 0.0012 to 0.0020 window was set around 0.0016; the transistors now read 0.00130.
     - minor
     - coef_g keeps its +-25 % window around the design value, 0.000975 to 0.001625.
     - Project row coef_g; the planted fault that swaps the Cg connections.
   * - 18
     - The kit's LU.b passes an N+ strip tied near one end only.
     - The kit's deck flags only N+ that no grown tie touches at all, so a 116 um bleed strip tied at its short
       sides passes while its middle lies more than 20 um from a tie.
     - serious
     - A rule script of our own measures LU.b by area on the drawn GDS.
     - Project row lu_b in the OTA1 configuration, and a planted layout fault that the kit's deck misses.
   * - 19
     - The drawn cell's schematic carried wire-estimate capacitors.
     - Eight estimates in OTA1 and one in the CMFB would be refused by LVS and would double-count the extracted
       loads.
     - moderate
     - The drawn cells lose their estimates, and the CMFB's estimate for OTA2 moves into OTA2, which is still
       schematic.
     - LVS of the OTA1 configuration.
   * - 20
     - settle_fast had 2.25 ns of margin at ss_cold on the schematic.
     - Slewing after the wrong-way kick takes about 10 ns, and the extracted output and mirror-gate
       capacitance can take the margin.
     - serious
     - OTA1 is drawn with short output, drain and mirror-gate nets, and every OTA1 row is judged on the
       extracted netlist.
     - settle_fast, pm_fast, pm_slow and ota1_gain on the extracted OTA1 at every corner.
   * - 21
     - The comparator had no mismatch run and no noise figure, and ``make mc`` covered OTA1 alone.
     - An untrimmed offset or a noise above the 1 mV rms budget would go unseen.
     - moderate
     - A comparator offset deck over 20 seeded samples, a ``.noise`` estimate, and ``make mc`` over the whole
       modulator at three DC inputs.
     - Project rows cmp_offset and cmp_noise; ``make mc``.
   * - 22
     - The stability bench had not run at the crossings.
     - A loop that holds at the four corners can still fail at a crossing of supply, temperature and passives.
     - moderate
     - The bench ran once at the five crossings outside CI. Four meet every row; at ff, 1.32 V, -20 C the
       static fixtures find no operating point, and that case is listed as pending (``crossings``).
     - Crossings table of the design notes.
   * - 23
     - The model's benches would stretch CI to 40 to 55 minutes.
     - SNDR benches at four corners in two modes, three whole-modulator records for the agreement, a model
       fault rerun at four corners and a 20-sample comparator run on a long deck.
     - moderate
     - One clocked transient a mode gives the coefficients, gain against swing and settling together; the
       three agreement records run side by side; the model's fault is aimed at a row judged at tt alone.
     - CI time in the design notes.
   * - 24
     - White OTA noise understates flicker in the slow band.
     - The folded variance injected as white samples puts about a 28th of the in-band flicker power into
       15.6 kHz.
     - moderate
     - The model generates OTA1's flicker as a 1/f sequence from its ``.noise`` fit, and its white part as
       sampled through the closed loop.
     - sndr_slow at every corner.

Fourth round
------------

The built modulator and the plan for drawing the rest of it were reviewed once more. Five cases came worked
in numbers. Drawing the network showed that one of them overstated its effect by a factor of two, which is
the sixth row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - CI cannot hold 200 CPU-minutes once every leaf is extracted.
     - 167 to 174 CPU-minutes before drawing. OTA1's extraction turned 39 instances into 212 fingers, and a
       whole-modulator record grew from 8 to 13 CPU-minutes. The other cells add about 390 fingers.
     - serious
     - Every drawn cell is simulated from a netlist of our own with its parallel fingers merged and every
       parasitic capacitor of Magic's netlist kept (``layout/merge.py``, signoff's ``extracted`` key).
     - CI CPU time in the closing note; the CPU table of the design notes (one line a bench), and one record
       on Magic's netlist against the merged one.
   * - 26
     - A bitstream mean over the first 64 cycles after wake-up fails for any loop.
     - The loop sum gives mean(v) - u = -(x1[64] - x1[0])/(64 a1). From x1 = +1 FS to the mean at -0.25 FS the
       error is 1.25/16 = 0.078 FS against 0.03.
     - serious
     - The recovery row counts the cycles until x1 and x2 stay within their normal peaks, then takes the mean
       of the next 200 cycles.
     - Not built yet: the power-down rows are listed in the pending list.
   * - 27
     - Slow-mode wake-up cannot meet 5 us.
     - The SC CMFB leaves 0.8 of its error each cycle, so a control node leaked to a rail needs about 15 cycles
       (7.6 us slow) after the bias's 1 to 2.5 us.
     - moderate
     - Wake-up is budgeted as the bias start-up plus 16 cycles: 5 us fast, 12 us slow, with the bench's
       control nodes started at a rail.
     - Not built yet: listed in the pending list with the power-down rows.
   * - 28
     - A three-level quantizer with the resonator holds a fixed point at v = 0.
     - x1 = 0 and x2 = a1 u/g hold while x2 stays inside the 0.0625 FS thresholds, so inputs up to 0.0003 FS
       read as zero.
     - moderate
     - That mode runs with g = 0 or is judged against the dead band first.
     - No run: the three-level mode is not planned until the drawn modulator stands.
   * - 29
     - A shield against x2 guards the wrong net in int1.
     - x2 changes only in p2, so its coupling onto t1 gives a difference term. Cg's bottom-plate nets switch
       between x2 and VCMO every cycle and act as Cg themselves.
     - minor
     - Each bottom-plate route is about 9 um long in its own switch row, with the array and the grounded dummy
       ring between it and the other side.
     - coef_g on the extracted int1 at every corner; ``layout/coupling.py`` prints each bottom plate's
       capacitance onto both t1 and both summing nodes; the planted layout fault cg_route_over_t1.
   * - 30
     - Finding 29 gave 1.3 fF from bgp onto t1p as a 25 % move of g. That holds only when both sides carry
       the coupling.
     - A coupling onto one side's t1 moves g by Cp/(2 Ci1): 3.06 fF from bgp onto t1p alone moved g from
       0.00130 to 0.00108 on the extracted int1 at tt, still inside the window.
     - minor
     - The planted route fault draws the slip on both sides, as a mirrored drawing would (3.98 fF onto each
       t1), and the fault fails coef_g at every corner.
     - The fault cg_route_over_t1.
