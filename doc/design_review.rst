Design review
=============

The plan was reviewed before design work against the requirements alone, by working concrete cases through it at the worst corner. A second reading of the plan and the specification added one case (S1), a review of the first transistor circuit, run bench by bench on its schematic, added R1 to R8, a review of the drawn core and the model added C1 to C6, and a review of the VGA repairs added V1 to V8. C1 to C6, V1 to V9 and V11 are built. V10, V12 and V13 belong to the limiting amplifier, which is not built yet, and stand in ``signoff/pending``. Every fault below is built into the circuit, and each is covered by a testbench row or a recorded run. Unless stated otherwise, the results are from the extracted rx_core with the buffer schematic, in the run of ``signoff run signoff/habrix.toml`` whose table is in the README, and the margins are from ``make op`` on the schematic (``doc/operating_point.rst``).

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 25 15 25

   * - Label
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - D1
     - serious
     - At ff_hot an NMOS-input OTA 1 cannot pull its output down to an undegenerated sink's gate, so the sink draws too much and the output rails.
     - The sink has a 10 kohm res_high_po source resistor (0.2 V at 20 uA), and OTA 1 has a pfet_01v8_lvt input pair.
     - offset and eye rows at five corners, integrator 1 window in ``make op``
     - Integrator 1 window at least 207 mV over a PRBS7 period (ss_hot). Offset and eye rows met at every corner.
   * - D2
     - serious
     - A plain 5T OTA 1 rests about 1 V from its diode node and needs about 20 mV at its input, which eats the offset loop's range.
     - The OTA 1 mirror is one finger of the sink over 20 times its resistor, so it rests balanced at the sink gate voltage. For matching (V5) it is now 3 um by 6 um, the same w/l at 36 times the area.
     - offset row, 30 samples at five corners
     - Worst sample 6.1 mV (ss_cold). No sample ran the offset loop out of range.
   * - D3
     - serious
     - A steering reference taken from OTA 2's diode node carries signal and gives a proportional path that cuts the mid-band transimpedance and adds a tail to the eye.
     - A separate diode-connected PMOS carries its own copy of the OTA branch current.
     - ac prints the transimpedance at 1, 10 and 100 MHz, eye rows
     - At tt, code 3: 82.7, 82.4 and 82.1 dBohm. Eye opening ratio at least 0.96.
   * - D4
     - serious
     - An NMOS gain-tracking switch driven from g0 opens the wrong way, and the offset loop's crossover moves by 4 times with the code.
     - A static inverter on g0 inside offset_loop drives the switch, which opens when stage 2 doubles.
     - low_corner rows, crossovers printed by the loops testbench
     - Low-frequency corner at most 102 kHz (ff_cold, code 3). Offset-loop crossover 30 to 73 kHz over codes and corners, and at most 1.64 times apart between codes at one corner (ff_hot). The switch tracks g0. The rest of the spread comes from the vga1 bleeder (C5), which lowers the stage-1 impedance at g1 = 0 by 1.5 times and is not tracked.
   * - D5
     - serious
     - At the fast corners integrator 2 has only about 50 mV below its reference, and the pre-loop offset needs more range than planned.
     - Integrator windows of at least 0.15 V at every corner, stage 2 drops 0.55 V at the low resistor corner, and the steering pair covers 100 mV at stage 1.
     - offset row, integrator 2 window in ``make op``
     - Integrator 2 window at least 233 mV (ff_hot). Stage 2 now drops 0.45 V at the low resistor corner, less than the plan's 0.55 V, because its loads were shortened for the buffer's headroom (R5) and for bandwidth. The window still holds.
   * - D6
     - serious
     - Integrator 1 sees only 80 mV before the sink conducts, and integrator 2 starts far from its reference, so power-up takes 20 to 36 us.
     - Degenerated sink, C2 tied to vdd, gm/Itail at most 6 per volt, and both OTAs sized for settling, not for crossover alone.
     - startup row at five corners, model_settling rows
     - Within 20 mV after 14.0 to 20.4 us (ff_hot to ss_hot), and at most 1.4 mV from 30 to 35 us (ss_hot). The model, with the sink's square law, the OTA current limits and the integrator windows, settles in 11.5 to 20.3 us at codes 0 and 3 over the five corners.
   * - D7
     - serious
     - An 18.0 dB code table falls to 17.5 dB at 85 C.
     - Stage 1 steps 13 dB and stage 2 6.5 dB, a 19.5 dB span.
     - gain_span and gain_step rows at five corners
     - Span at least 18.6 dB (ff_hot). Steps 5.3 to 6.9 dB. The span was later narrowed to 19.0 dB at tt (stage 1 12.2 dB, stage 2 6.7 dB) to lift code 0 for its noise (C5).
   * - D8
     - moderate
     - A TIA peaking budget equal to the 1 dB limit on the schematic leaves nothing for extraction.
     - At most 0.5 dB on the schematic. A 12 fF capacitor across rf was added, because the slow corners peaked by 2 dB.
     - tia_peaking row, every code and corner
     - At most 0.39 dB (ss_cold) on the extracted core, 0 dB at ff_cold.
   * - D9
     - moderate
     - A one lowers vt by about 70 mV, and the vga1 tail on the signal side goes into triode at ss_cold.
     - At least 50 mV above vdsat with vt at the bottom of its swing. The TIA PMOS was widened to lift the trip point.
     - ``make op``, eye rows
     - 62 mV at ss_cold at the lowest vt of a PRBS7 period (R7).
   * - D10
     - moderate
     - An operating point that fails becomes a transient one and leaves the integrators anywhere.
     - The offset testbench fails when the output moves by more than 1 mV (highest less lowest) over the last 1 us of a 2 us transient. Every testbench with an operating point also turns the transient fallback off.
     - offset testbench
     - Movement at most 1 nV in every sample.
   * - D11
     - moderate
     - A start-up figure read at one instant can pass while the output still crosses zero.
     - The figure is the largest magnitude from 30 to 35 us.
     - startup row
     - As in D6.
   * - D12
     - moderate
     - The CPU estimate left out the loops and model testbenches and the fault reruns.
     - Every run counted, faults aimed at short rows.
     - CI time
     - ``make test`` with both sign-off runs on the extracted core, the model testbench and all three faults took 1808 s on 8 cores in the CI run on a clean clone of e319b90. Before the VGA stages gained switched tails and bleeders (84 more extracted devices) it took 1090 s and 1309 s.
   * - D13
     - minor
     - res_high_po rises with temperature, so the lowest transimpedance was expected at ff_cold, and the VGA noise share was underestimated.
     - Budgets corrected.
     - transimpedance and noise rows
     - Lowest transimpedance 79.5 dBohm, at ff_hot rather than ff_cold (80.3 dBohm), because the TIA open-loop gain falls when hot. Noise 76.2 nA at code 3.
   * - S1
     - serious
     - Live data can switch OTA 2 fully, so it corrects offset only during edges and the held offset exceeds 20 mV on many dies.
     - Both OTA 2 inputs are low-passed at 1 MHz (80 kohm per side into 1 pF across), and OTA 2 keeps gm/Itail near 3.3 per volt.
     - offset_with_data row (three samples at tt, ss_cold and ff_hot), filtered OTA 2 input printed by the eye testbench
     - Held offset under data at most 11.0 mV (ss_cold, a sample whose offset without data is 6.1 mV). Filtered OTA 2 input at most 39 mV, well inside its linear range of about 0.2 V.
   * - R1
     - moderate
     - The ac testbench loops over the codes with ``meas``, and a failed measure kept the previous code's value, so a code whose corner was not found printed the code before it.
     - Every plot is destroyed before the next code, so a measure that fails finds no old value, and ngspice's error voids the run.
     - ac testbench at five corners
     - Every code's corner, bandwidth and peak measured at every corner.
   * - R2
     - moderate
     - The bandwidth was read at the last fall through -3 dB, which skips a dip and recovery above 10 MHz.
     - The first fall above 10 MHz is read, and the low corner at the last rise below it.
     - bandwidth row
     - 335 MHz at ss_hot.
   * - R3
     - moderate
     - Code 0 peaked 2.3 dB at ss_cold, its eye was 0.92 there, and no row bounded it.
     - Project row eye_code0: the eye testbench at code 0 at every corner, at least 0.6.
     - eye_code0 row
     - At least 0.968 (ss_cold). No code peaks above its 10 MHz value at any sign-off corner.
   * - R4
     - minor
     - The supply current moves from 2.4 mA to 5 mA over corners, mostly in the self-biased inverters, and no table gave it by block.
     - ``make op`` gives each block's current at the five corners.
     - op table
     - The two TIAs draw 382 uA each at ss_cold and 1.53 mA at ff_hot. The total is 2.42 to 4.68 mA.
   * - R5
     - serious
     - Under PRBS7 at ss_cold the buffer tails fell 60 mV below vdsat and the vga2 tails reached 3 mV.
     - The buffer followers are twice as wide at half the current, the stage loads are shorter, and the TIA PMOS is wider. Every tail, pair and follower keeps 50 mV over vdsat at the PRBS7 extremes.
     - op table over a PRBS7 period, eye rows
     - At least 62 mV (vga1 tails, ss_cold). The buffer output rests at 0.36 V (ss_cold) to 1.01 V (ff_hot) and moves from 0.20 V to 1.09 V over the five corners.
   * - R6
     - serious
     - The return OTA tail was in triode (104 mV of vds against 222 mV of vdsat at ss_cold), so the OTA's current and gm followed vt and vdd.
     - A wide tail (20 um at 2 um), a short and wide input pair (40 um at 0.5 um) and 45 kohm sources. Both OTA tails are in the op table.
     - op table
     - Return OTA tail 58 mV over vdsat at ss_cold under data, offset OTA tail 157 mV.
   * - R7
     - moderate
     - The op table read the lowest vt after one step from 20 to 36 uA, 14 mV above what PRBS7 reaches.
     - Every margin of the op table is the lowest over one PRBS7 period from the operating point.
     - op table
     - vt reaches 817 mV at ss_cold.
   * - R8
     - serious
     - Only code 3 was read for noise. Codes 0, 1 and 2 gave 464, 317 and 106 nA at tt, from the split tails and the unfiltered steering reference.
     - The steering reference is filtered (150 kohm into 1.8 pF). The tails stay as they are, because a quieter tail needs more vdsat and the vga1 tails keep only 60 mV at ss_cold. Stretch rows give the noise at codes 0, 1 and 2 against 200 nA in every run.
     - noise testbench, noise_code rows
     - 441, 298, 101 and 76 nA at codes 0 to 3 at tt before C5, and codes 0 and 1 missed 200 nA. C5 mends them.
   * - M1
     - moderate
     - Neither integrator is ideal. The OTA output conductance (0.51 uS for OTA 1, 0.23 uS for OTA 2 at tt) against gm of 9.0 uS and 15.0 uS limits the loop gain at 1 Hz to 13.2 dB (return) and 29.3 dB (offset). The return loop leaves an error at the TIA outputs that grows with the photocurrent, and the offset loop must absorb it. A model with ideal integrators would hide this.
     - The model carries each OTA's output conductance, measured at the held integrator node, and the light ramp through the model checks that integrator 2 stays inside its window from dark to 36 uA.
     - ``make ramp`` (model, tt, code 3), model_settling rows
     - Integrator 2 moves from 0.99 V to 1.23 V over the ramp, inside its 0.63 V to 1.71 V window, and the output stays within 2.0 mV. With the larger, filtered return OTA pair of V5 the return loop's gain at 1 Hz is 20.7 dB, and the same ramp moved integrator 2 only from 1.12 V to 1.20 V, with the output within 1.1 mV (``make ramp`` on commit b239bc4). After the return-loop repairs of C6 it moves from 1.14 V to 1.18 V, with the output within 1.9 mV (``make ramp`` on commit 3eb32a9).
   * - M2
     - minor
     - The model's transimpedance is the product of block gains that the model testbench measures itself, so the model_transimpedance row cannot find an error in the transistors. It finds an error in the characterisation or in the model's signal path.
     - The model's power-up is compared with the transistors' at every corner and code, and the transistors' time is printed beside the model's in every run.
     - model testbench
     - Model less transistors at most 0.0078 dB at 10 MHz. Power-up within 2.1 us (ss_hot, code 0) wherever the transistors leave the 20 mV band. At ff_hot, code 0 the transistors stay inside it (-18.4 mV at most) while the model reaches -26.5 mV and takes 11.5 us.
   * - M3
     - moderate
     - A slip in OTA 2's tail (a tenth of its width) cuts its current to a twelfth. The transistors then slew C2 at about 24 mV/us (startup testbench at tt on the patched tree, extracted), and the model must show the same through its parameters, not through a typed-in value.
     - The OTA current limits come from an operating-point sweep of the held OTA, so the fault reaches the model's slew rate. The slip is a planted fault aimed at the model_settling row.
     - fault narrow_offset_tail
     - With the fault, the model takes 31.8 to 39.1 us at the fast corners and is still outside 20 mV at the end of its 40 us record at tt and the slow corners, at both codes. The transistors, run in the same testbench, take 31.3 to 37.8 us and end outside at the same six runs (fault run of the last ``signoff run signoff/habrix.toml``). The fault is caught in every CI run.
   * - C1
     - serious
     - 1 V of AC on the supply at code 3, referred to the input by the same run's transimpedance, gave 15.9 uA/V at 100 MHz and 43 uA/V at 250 MHz at ss_cold on the extracted core, because the TIA inputs follow the trip point, which follows vdd, and any difference in input capacitance between the TIA and its dummy turns that into signal.
     - The wiring is matched (C2). The inputs still followed vdd by 0.55, and the dummy's MIM differs from the photodiode by about 12 % at the capacitor corners, which alone gave 15.2 uA/V at ss_cold on the schematic. The TIA pair is now fed through 24 ohm and about 120 pF, so half of the ripple at 100 MHz reaches the inputs, and an idle copy of the return loop's sink gives din the drain capacitance that the sink puts on iin. The datasheet gives the curve and the application note on the cathode bias.
     - psrr testbench and its supply_rejection row at every corner, datasheet curve
     - Extracted: 2.6 uA/V at 100 MHz at tt and at most 8.5 uA/V at ff_cold, with 4.5 and 10.0 uA/V at 250 MHz. The first extraction with the filter gave 12.7 uA/V at ss_cold, because the offset loop's steering gate lagged its reference behind its gate resistor, and 1 pF from that gate to vdd mended it (``doc/notes.rst``).
   * - C2
     - serious
     - The inputs were not wired alike: iin carried 44.6 fF against 29.9 fF on din, and coupled 7.3 fF to vt against 4.2 fF from din to vd, because the iin column ran beside the vt column up to the pin.
     - Both input columns are drawn alike and rise to the top edge. iin leaves the pair away from the vt riser and runs over the return loop to the sink, and din has a stub of matching length beside it. The inputcaps testbench reads both nets' wiring from the extracted netlist. Reading the netlist at ae70288 with every capacitor on each net gave 51.7, 29.9, 8.2 and 4.2 fF rather than the figures above.
     - input_wiring_match and input_coupling_match rows (inputcaps), psrr row
     - Extracted: iin and din carry 52.56 and 52.63 fF of wiring (0.13 % apart), and couple 4.79 fF to vt and 4.86 fF to vd (1.3 % apart). The idle copy of the sink gives din 9.06 fF of drain capacitance against the sink's 9.18 fF on iin (tt, by a separate AC run of the extracted devices).
   * - C3
     - serious
     - The bandwidth at the crossing of ff, 1.98 V, 85 C and high resistors and capacitors was 237 MHz on the extracted core, and it was listed as out of reach after three attempts that all retuned sizes.
     - Capacitive degeneration in both stages: a 72 fF MIM capacitor across the sources of each pair, switched in by NMOS devices while the stage's gain pin is high and out at the low setting, where it would peak the heavily degenerated stage.
     - ``make crossed``, bandwidth and eye_code0 rows, ac testbench peaks
     - 262 MHz at that crossing and at least 310 MHz at every other crossing (``make crossed``, extracted). After the gain-change repairs it was 271 MHz there, and after the TIA pair and return-loop repairs it is 275 MHz, with at least 321 MHz elsewhere (``make crossed`` on the layout of commit 9a85cdf). At the sign-off corners the bandwidth is at least 363 MHz (ss_hot, was 283 MHz), no code peaks above its 10 MHz value, and the eye at code 0 is at least 0.944 (ss_cold).
   * - C4
     - moderate
     - The model's transimpedance row compared the model with parameters fitted at the same 10 MHz, and the transistors' power-up time was printed but compared with nothing.
     - The model testbench also compares the -3 dB bandwidth (tones through the model against an AC run of the transistors), the time to stay within 50 mV and the mean output from 25 to 30 us, at codes 0 and 3. With one pole a block the bandwidth missed by up to 16 % at ss_cold, because the TIA is a complex pole pair and each VGA stage has a zero from its source capacitor. Each block is now a zero and two poles fitted to its own AC run. The model's OTA 2 held C2 at vdd at power-up where the transistors' mirror runs out of headroom, which made the model 7 us late to 50 mV at ff_hot, and the push now fades with the headroom.
     - model_bandwidth, model_powerup_50mv and model_powerup_late rows at codes 0 and 3, every corner
     - Over five corners and both codes the model's bandwidth is within 0.82 % of the transistors', its time to within 50 mV within 0.91 us, and its mean from 25 to 30 us within 2.3 mV (ss_cold, code 3). The transimpedance agrees within 0.003 dB and the model settles within 20 mV by 25.4 us at worst.
   * - C5
     - serious
     - The noise row names no gain code, so it holds at every code. Codes 0 and 1 gave 441 nA and 298 nA at tt. Broken down by device (``make noise``), the stage-2 split tails set code 0 and the stage-1 split tails code 1, each putting about i_n RL on its stage output at the low setting.
     - At the low setting of each stage the switched part of each tail is turned off by its gate, and its share of the load current flows through two bleeder resistors into one common sink, whose noise is common mode. The pair runs on 100 uA (vga1) or 125 uA (vga2) of 300 uA there, at the same supply current. The lock holds noise rows at codes 0 to 2.
     - noise_code0 to noise_code2 rows, bleeder sink margins in the op table
     - 178, 158 and 80 nA at codes 0, 1 and 2 and 76 nA at code 3 (tt, extracted). Each bleeder sink keeps at least 79 mV over vdsat under data at code 0 (vga2, ss_cold, schematic), and every other margin of the op table stays at or above its aim.
   * - C6
     - serious
     - With 60 uA of DC light the output sat 125 mV off at ss_cold, because the sink's 10 kohm source resistor dropped 0.6 V and its gate needed more than integrator 1 reaches.
     - The sink is a 20 um lvt device on 6 kohm, and OTA 1 has a 1 uA tail with 60 kohm in each source, which keeps the crossover near 55 kHz, and an 8 um mirror, which keeps its rest within 35 mV of the sink's gate.
     - light_range_offset row at 0 and 60 uA, every corner; loops, startup, noise and low_corner rows
     - Extracted: the output stays within 1.4 mV of zero at 0 and 60 uA at every corner (1.36 mV, ss_hot, 60 uA). The range ends between 80 and 90 uA at ss_hot (schematic). The return loop keeps 91.7 deg of phase margin, start-up leaves at most 6.5 mV from 30 to 35 us, noise at code 0 is 180 nA at tt, and the low-frequency corner is at most 89 kHz.
   * - V1
     - serious
     - A gain change from code 0 to code 3 while PRBS7 arrives pulled nbias down by 124 mV at ss_cold (144 mV at ff_hot) for about 1.5 us, because 1 um gate switches charged about 5 pF of switched-tail gate straight from nbias. The buffer outputs reached 0.97 V (ss_cold) and 1.50 V (ff_hot), and with 20 uA of DC light the output moved by 32 mV at tt and took 7.8 us to settle to 2 mV.
     - The switched tails stay on with their gates on nbias. Drain switches steer their current into the pair's sources at the high setting and into the common bleeder node at the low setting, which also removed the two bleeder sinks. A gain-change testbench with rows at every corner.
     - gain_change rows at five corners (excursion, recovery, buffer window, nbias), three mismatch samples at ss_cold, gain_change_data_high at ff_hot
     - nbias moves by at most 4.3 mV from its rest (ss_hot), the output by at most 4.8 mV from its settled value (ss_cold), and it never leaves the 5 mV band for longer than the nanosecond-long switch edges at the five corners. The buffer outputs stay between 0.29 V (ss_cold) and 1.06 V (ff_hot) with DC light and reach 1.10 V at ff_hot with PRBS7. The three mismatch samples at ss_cold give -10.5 to -14.0 mV (all extracted, noiseless transient).
   * - V2
     - moderate
     - The noise rows hold at tt, and code 0 gave 178 nA there but 217 nA at ff_hot, so 11 % of margin at tt leaves none at the fast hot corner.
     - The datasheet gives the noise at every code at the five corners from .noise, beside the tt rows.
     - noise testbench at every corner (``signoff sim``), datasheet gain-code table
     - Code 0 gives 181 nA at tt and 219 (ff_hot) nA at its worst corner, code 1 164 nA and 191 (ff_hot) nA (extracted, datasheet gain-code table). Only the tt rows bind, and they are met.
   * - V3
     - minor
     - The source capacitor's plates carried 8.4 and 10.0 fF, and g1 coupled 1.5 fF to v1p against 0.8 fF to v1n.
     - Each source capacitor is two MIM units back to back, so that each side carries one bottom plate. The gain lines enter each stage at its middle and run under both output risers, with a vss track between them and the stage outputs. While the core was redrawn, g0 was found coupling 3.1 fF to the steering gate of the offset loop, which gave glitches of 17 to 22 mV at every gain change on the extracted core. A vss track now runs beside g0 and drops between the two risers.
     - extracted capacitances, gain_change rows
     - Extracted: csp and csn carry 11.16 and 11.19 fF in vga1, 11.18 and 11.19 fF in vga2. g1 couples 0.45 and 0.44 fF to v1p and v1n, 0.26 fF to vop and von alike, and g0 couples 0.11 fF to the steering gate. The gain-change excursion at tt fell from 21.6 mV to 2.7 mV with the shield.
   * - V4
     - serious
     - With the source-side switch on g1 and the bleeder-side switch on its inverse, both are open for the inverter's delay, the tail drains fall into triode and their gate-drain capacitance pulls nbias down by 10 to 20 mV again.
     - Make-before-break drive from two NAND gates in each stage: the new path closes one slow-inverter delay (0 to 1) or two (1 to 0) before the old one opens. The bleeder switches open with the bleeder-side tail switches.
     - gain_change nbias row at five corners
     - nbias moves by 3.5 to 4.3 mV over the five corners on the extracted core, against 124 to 144 mV before, within the 10 mV row.
   * - V5
     - serious
     - The offset loop's stored correction was wrong after a code change, because its g0 tracking degenerated the steering pair after C2 and g1 changed the stage-1 impedance at the injection point. Any g0 change stepped the output by about 0.7 times the offset ahead of the loop, and the crossover moved by 1.64 times between codes.
     - The tracking acts ahead of C2. g0 cuts OTA 2's transconductance by 2.16 times (47 kohm more in each source), and g1 = 0 raises the steering pair's transconductance by 1.35 times (a switch across 2 kohm of its degeneration), the ratio that the vga1 bleeder takes from the stage-1 impedance. What remains on a g1 change is about 3.4 times the offset at the stage-1 input, so the return OTA's input pair is 160 um by 1 um behind a 50 kohm filter, and its mirror 3 um by 6 um.
     - gain_change rows with three samples at ss_cold, ``make gainchange`` (30 samples), loops testbench crossovers at every code
     - The offset loop crosses over within 1 % between codes at tt and within 10 % at ff_hot (46.8 to 51.3 kHz), against 1.64 times before (loops, extracted). The model's steering gain per volt on C2 differs by 0.2 % between the two levels of g1 at tt. Over 30 samples at ss_cold (``make gainchange``, extracted) the return OTA's offset has a sigma of 1.2 mV, and the excursion spans -23.5 to 42.3 mV with 7 of 30 samples beyond 20 mV, the largest taking 5.4 us to come back within 5 mV. The three samples of the CI row give -10.5 to -14.0 mV. The remaining spread comes mostly from vga1's and vga2's own mismatch (``doc/notes.rst``), and it stays in ``signoff/pending``.
   * - V6
     - serious
     - Every testbench had an ideal vss shared with the photodiode's return, and the dummy's 300 fF returned to on-chip vss. 5.4 mA for 50 ps every 2.5 ns drawn from vdd into vss, each behind 1 nH and 0.2 ohm with 20 pF between them, moved the output by 29.7 mV peak to peak at code 3 on the extracted core and 54.3 mV on the schematic.
     - The dummy's capacitor returns to its own pin vpd, tied in every testbench to the photodiode's cathode. The supply filter of C1 then tied the TIA supply to the core's vss and turned the vss bounce into signal through the capacitor corner (0.54 uA at ss_cold, schematic), so the core also decouples vdd to vss with about 120 pF, which moves the package resonance below the edges' second harmonic.
     - bounce testbench and its ground_bounce row at every corner
     - Extracted: at most 0.14 uA referred to the input (ss_cold), 0.04 uA at tt. With the dummy's capacitor on vss instead, the same testbench read 57 mV peak to peak at tt on the schematic, before the decoupling capacitor was added.
   * - V7
     - moderate
     - Drain switches copied from the 10 um bleeder switches would leave the vga1 tails about 33 mV above vdsat at ss_cold, and at g1 = 0 the sources lose about 50 fF of tail drain, which the low-gain compensation was tuned against.
     - 24 um nfet_01v8_lvt switches in vga1 and 16 um in vga2. The low-gain compensation across the vga1 loads is removed, since the steered tails take their drain capacitance off the sources at the low setting.
     - ``make op`` (switch drops, steered-tail margins at codes 3, 0 and 2), ac testbench peaks at every code
     - The vga1 steering switches take 7.1 mV at ss_cold and the vga1 steered tails keep 55 mV over vdsat there, the vga2 switches 10.6 to 16.1 mV with at least 86 mV left (``make op``, schematic). The steered tails keep 100 mV (vga1, code 0), 75 mV (vga2, code 0) and 68 mV (vga2, code 2) at ss_cold. No code peaks above its 10 MHz value at any corner, and codes 0 and 1 keep at least 408 MHz of bandwidth (ac, extracted).
   * - V8
     - moderate
     - The gain-change testbench was costed at 1 CPU minute a run, where two settles of 15 to 25 us with sub-nanosecond steps take about 3.
     - DC light instead of data for the rows, a 5 ns largest step with ``trtol=0.5``, 12 us holds, and one shorter data run at ff_hot.
     - CI time
     - The gain_change testbench takes about 60 s a run on the extracted core, eight runs a whole sign-off run, and the data run at ff_hot takes about 370 s. ``make test`` took 1779 s on a clean clone of f95cfc8, against 1808 s and 2042 s before.
   * - V9
     - serious
     - A cathode bias above vdd forwards vpd's protection diode into vdd, about 0.85 mA through a 1 kohm filter, and powers vdd before its regulator starts.
     - vpd is specified from above iin to vdd.
     - datasheet pins, operating conditions and photodiode connection
     - The datasheet gives the range and the reason.
   * - V11
     - serious
     - vpd wired to the rail ahead of the cathode's filter puts 10 mV of ripple at 100 MHz into the dummy alone at about 188 uA/V, and a floating vpd leaves the dummy 100 to 200 fF short of the photodiode.
     - The datasheet says that vpd joins the cathode at its decoupling capacitor, after any filter, and never floats, and that the 300 fF includes the photodiode's pad and protection.
     - datasheet photodiode connection
     - The datasheet gives the rule with both failing cases.
