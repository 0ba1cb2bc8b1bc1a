Habrix receiver front end
=========================

Habrix converts the current of a photodiode into a differential voltage for a short-reach optical link in SKY130. The path is DC coupled from the photodiode to the output pins. A shunt-feedback inverter TIA drives one side of a pseudo-differential pair, and a matched dummy TIA with 300 fF at its input drives the other. The dummy's capacitor returns to its own pin, vpd, at the photodiode's cathode, and both TIAs are fed through an RC filter inside the core, so that supply ripple and ground bounce reach both inputs alike and little of them reaches either. A two-stage source-degenerated VGA follows, with four gain codes about 6.3 dB apart, and a pair of NMOS source followers drives the outputs. Two gm-C integrators centre the output. The return loop senses the TIA outputs and sinks the average photocurrent at the TIA input through a degenerated NMOS. The offset loop senses the stage-2 outputs through a 1 MHz filter and steers up to 50 uA between the stage-1 loads. It tracks the gain code ahead of its integrating capacitor C2. OTA 2 loses 2.16 times its transconductance when g0 raises stage 2 by as much, and the steering pair gains 1.35 times when g1 = 0 lowers the stage-1 impedance, where the correction is injected, by as much. A voltage on C2 therefore makes the same correction at every code, so a gain change does not disturb the stored correction, and the loop crosses over at the same frequency at every code.

The core (rx_core) is drawn, and the buffer stays a schematic. A real-number SystemVerilog model of the whole front end (``model/rx_frontend.sv``) takes its parameters from block simulations of the extracted core at the same corner, for link-level runs that the transistors are too slow for.

::

     photodiode     +------------------------- rx_core (drawn) ---------------------------+
      iin ----------+-> tia --vt--+--------> vga1 --v1p/v1n--> vga2 --vop/von--+          |
                    |   ^         |            ^  ^ g1              ^ g0       |          |
                    |   | sink    |    vd      |  |                 |          |          |
                    |   +--- return loop <-----+  +---- steering <- offset loop+          |
                    |  300 fF -> dummy tia --vd                                          |
                    +--------------------------------------------------------------------+
                                                        vop/von -> buffer -> outp/outn

Unless a corner is named, figures are at the typical corner (tt, 1.8 V, 27 C). Each figure names its source: the extracted rx_core with the buffer schematic (every testbench row), the schematic (saturation margins and block currents of ``make op``, which read device quantities that only the schematic names), or the model.

Pins
----

==========  =========  ==========================================================
Pin         Direction  Function
==========  =========  ==========================================================
vdd, vss    supply     1.62 V to 1.98 V
iin         input      photodiode anode, photocurrent flows in
vpd         input      return of the dummy TIA's 300 fF, tied to the photodiode's cathode bias
outp, outn  output     differential output, outp - outn rises with photocurrent
g1, g0      input      gain code, CMOS levels, may change while data arrives
ibias       input      20 uA reference current into the IP
==========  =========  ==========================================================

Operating conditions
--------------------

==========================  ====================================================
Condition                   Range
==========================  ====================================================
Supply vdd                  1.62 V to 1.98 V, one supply
Temperature                 0 C to 85 C
Bias reference              20 uA into ibias from a mirror output
Photodiode                  300 fF with its pad and protection, 4 uA to 36 uA, 20 uA average
DC light                    0 uA to 60 uA average
vpd                         above iin and at most vdd, at the photodiode's cathode. iin rests at the TIA's trip point, 0.90 V to 1.22 V over the corners (vt at rest, ``make op``, schematic).
Data                        NRZ to 400 Mb/s with 50 ps edges
Output load                 200 fF per side
Gain pins                   CMOS levels, changed at any time
==========================  ====================================================

Photodiode connection
---------------------

The photodiode's anode goes to iin, and its cathode sits on a bias above iin and at most vdd. A cathode below iin forward-biases the photodiode, which then draws its current from the input, and the output offset fails. The dummy TIA's 300 fF returns to vpd, which must join the cathode at the cathode's decoupling capacitor, after any filter on that bias. Both inputs then see the same capacitance to the same node, so ripple on the cathode bias and ground bounce between the board and the die reach both inputs alike. The 300 fF matches the photodiode as the input sees it, with its pad, its bond and the pad's protection.

Three connections break that match and must be avoided:

- A cathode bias above vdd (3.3 V, for example) would forward vpd's protection diode into vdd, at about 0.85 mA through a 1 kohm filter by estimate, and would power vdd from the cathode bias before the regulator starts.
- vpd taken from the rail ahead of the cathode's filter puts the unfiltered ripple on the dummy alone. It enters through 300 fF at about 190 uA/V at 100 MHz, so 10 mV of ripple gives 1.9 uA at the input, about 23 mV at the output at code 3 by estimate.
- A floating vpd leaves the dummy 100 fF to 200 fF short of the photodiode.

Ripple on vdd moves both inputs with the inverters' trip point. An RC filter inside the core (24 ohm and about 120 pF) feeds the TIA pair, so at 100 MHz only about half of the ripple reaches the TIA supply (0.49 V per volt at tt, from an AC run of the psrr testbench's deck on the extracted core). What remains becomes signal in proportion to the difference between the dummy's capacitance and the photodiode's. The dummy's MIM moves by about 12 % with the capacitor corner while an external photodiode does not, and that difference sets the supply rejection at the corners: 2.6 uA/V at tt and 8.5 uA/V (ff_cold) at worst, referred to the input at 100 MHz, and 10.0 uA/V at 250 MHz (curve below). A photodiode that differs from 300 fF makes the same kind of difference at every corner, which the testbenches cover only through the capacitor corners. Ground bounce enters the same way. 5.4 mA drawn for 50 ps every 2.5 ns from vdd into vss, with 1 nH and 0.2 ohm on each supply pin, moves the output by at most 0.14 uA (ss_cold, ground_bounce row) referred to the input. The core decouples its own supply with a further 120 pF of gate oxide, which by estimate moves the package's resonance from near 800 MHz, the second harmonic of such edges, to about 300 MHz.

Gain codes
----------

The code g1 g0 is binary. Stage 1 steps by 12.2 dB on g1 and stage 2 by 6.7 dB on g0 at tt, so no decoder is needed. The span is held near 19 dB rather than the 19.5 dB of the plan, because every dB taken from code 0 raises its input-referred noise.

====  ==  ==  ========================================  =====================  ========================================
Code  g1  g0  Transimpedance at 10 MHz, tt (dBohm)      Bandwidth, tt (MHz)    Input-referred noise, tt (nA)
====  ==  ==  ========================================  =====================  ========================================
0     0   0   63.4                                      468                    181
1     0   1   70.1                                      446                    164
2     1   0   75.6                                      407                    79
3     1   1   82.3                                      380                    76
====  ==  ==  ========================================  =====================  ========================================

The noise is the output noise from 1 kHz to 250 MHz (``.noise``) over the transimpedance at 10 MHz, and the specification's 200 nA holds at every code. Each stage runs its pair on part of its tail current at its low setting (100 uA in vga1, 125 uA in vga2, against 300 uA). The rest of the tail current is steered at the drains into a common node, which two bleeder resistors feed from the loads, because a split tail's noise leaves a heavily degenerated pair almost whole while the common node's noise reaches both outputs alike. The supply current is the same at every code. ``make noise`` lists the largest contributions by device at every code. The receiver's sensitivity is set at code 3.

.. image:: transimpedance_tt.png

The specification holds the noise at the typical corner. At the other corners the noise testbench gives the following (``signoff sim signoff/habrix.toml noise --corner``, extracted, on commit 3eb32a9, and tt from the CI run of cd3d199). Code 0 exceeds 200 nA at ff_hot, where the tails' noise rises and the transimpedance falls.

=======  =============  =============  =============  =============
Corner   Code 0 (nA)    Code 1 (nA)    Code 2 (nA)    Code 3 (nA)
=======  =============  =============  =============  =============
tt       180            163            81             79
ss_cold  161            148            75             73
ss_hot   184            165            84             81
ff_cold  186            168            84             81
ff_hot   219            190            94             90
=======  =============  =============  =============  =============

Gain changes
------------

The gain pins may change while data arrives. No tail gate switches: the steered part of each stage's tail current moves between the pair's sources and the bleeder node through drain switches, which a make-before-break drive closes before the old path opens, so nbias, which also biases the buffer and both integrators, moves by a few mV. The offset loop's correction stays right across a change, because its gain tracking acts ahead of C2. What is left is a step of about 3.4 times the offset at the stage-1 input on a change from code 0 to code 3 (about 1.6 times from code 3 to code 0), which the offset loop removes at its crossover of about 50 kHz, and glitches of a few nanoseconds at the switch edges. The gain_change testbench holds 20 uA of DC light and changes the code from 3 to 0 and back with both pins together, then g0 alone to code 2, each held 12 us. Figures from the whole run of ``signoff run signoff/habrix.toml`` within CI on a clean clone of commit cd3d199 (extracted, noiseless transient):

=======  ==============  ==========================  ========================  ===============
Corner   Excursion (mV)  Recovery within 5 mV (us)   Buffer outputs (V)        nbias move (mV)
=======  ==============  ==========================  ========================  ===============
tt       2.2             0                           0.60 to 0.70              3.5
ss_cold  3.6             0                           0.29 to 0.40              4.1
ss_hot   3.3             0                           0.38 to 0.48              4.3
ff_cold  2.3             0                           0.86 to 0.98              3.9
ff_hot   1.8             0                           0.96 to 1.06              4.2
=======  ==============  ==========================  ========================  ===============

The excursion is the largest move of the differential output after a change from its settled value at the new code, and the recovery the time until it stays within 5 mV. With PRBS7 at 400 Mb/s and the same changes held 2 us each, the buffer outputs reach 1.10 V at ff_hot (gain_change_data), below the 1.2 V top of the window that a following stage is planned to take. At ss_cold, under PRBS7, a buffer output leaves the 0.2 V bottom of that window (gain_change_data at ss_cold, extracted, run once by ``signoff sim`` on commit 2b00caf; no row holds this corner). Before the first change, at code 3, the low bits reach 0.197 V, and the gain changes take them lower. The change from code 0 back to code 3 takes one output to 0.173 V, and its low bits then stay below 0.2 V, at 0.186 V rising to 0.193 V for about 0.6 ns a bit, for the rest of that 2 us hold. The change of g0 alone to code 2 takes one output to 0.152 V for 0.6 ns. The change from code 3 to code 0 keeps both outputs above 0.207 V. The miss is listed in ``signoff/pending``.

Mismatch widens the excursion. The three samples of the CI row at ss_cold give 14.4, -5.5 and 14.6 mV. Over 30 samples at ss_cold (``make gainchange``, extracted, on the layout of commit 9a85cdf) it spans -29.6 to 36.3 mV with a sigma of 16.7 mV, and 5 of the 30 samples exceed 20 mV, the largest at the change from code 0 to code 3. The recovery reaches 5.1 us in one sample (4.5 us in the next worst). The return OTA's offset, which a change of g1 amplifies, has a sigma of 1.2 mV there. Most of the rest comes from the VGA stages' own mismatch (``notes.rst``).

Electrical characteristics
--------------------------

Each worst figure is the one nearest its limit over the five sign-off corners (tt, ss_cold and ss_hot at 1.62 V, ff_cold and ff_hot at 1.98 V, 0 C and 85 C, resistors and capacitors at the matching extreme) and, where a row asks, over gain codes and mismatch samples. Every figure in the table comes from the last whole run of ``signoff run signoff/habrix.toml``, the sign-off step of ``make test`` (results table in the README), except the buffer outputs under data at ss_cold, which come from one run of gain_change_data at that corner (Gain changes).

====================================================  ==============  =====================  =============  =========
Characteristic                                        tt              Worst                  Limit          Source
====================================================  ==============  =====================  =============  =========
Transimpedance, code 3, 10 MHz                        82.3 dBohm      79.5 dBohm, ff_hot     78 dBohm min   extracted
-3 dB bandwidth, code 3                               392 MHz         363 MHz, ss_hot        250 MHz min    extracted
Low-frequency corner, any code                        75 kHz          89 kHz, ff_cold        150 kHz max    extracted
Gain span, code 3 over code 0                         19.0 dB         18.6 dB, ff_hot        18 dB min      extracted
Gain steps                                            5.5 to 6.7 dB   5.3 to 6.9 dB          4.5 to 7.5 dB  extracted
Input-referred noise, 1 kHz to 250 MHz, code 3        78.7 nA         tt only                200 nA max     extracted
Input-referred noise, codes 0 to 2, highest           180 nA, code 0  tt only                200 nA max     extracted
Supply current at 1.8 V, with the bias reference      3.35 mA         tt only                10 mA max      extracted
Supply rejection at 100 MHz, referred to the input    2.6 uA/V        8.5 uA/V, ff_cold      12 uA/V max    extracted
Supply rejection at 250 MHz, referred to the input    4.5 uA/V        10.0 uA/V, ff_cold     none           extracted
Ground bounce, referred to the input, peak to peak    0.04 uA         0.14 uA, ss_cold       0.3 uA max     extracted
Output offset with 0 uA and 60 uA of DC light         1.05 mV         1.36 mV, ss_hot        20 mV max      extracted
Wiring of iin against din, difference                 0.13 %          one extraction         5 % max        extracted
Coupling iin to vt against din to vd, difference      1.3 %           one extraction         5 % max        extracted
Return-loop phase margin, any code                    91.7 deg        91.7 deg, tt           60 deg min     extracted
Offset-loop phase margin, any code                    88.1 deg        87.2 deg, ss_cold      60 deg min     extracted
TIA peaking, any code                                 0 dB            0.21 dB, ss_cold       1 dB max       extracted
PRBS7 eye opening over the mean level difference      0.992           0.975, ss_cold         0.6 min        extracted
PRBS7 eye opening at code 0                           0.996           0.944, ss_cold         0.6 min        extracted
Output offset, 30 mismatch samples                    8.6 mV          8.9 mV, ss_cold        20 mV max      extracted
Output offset under PRBS7, 3 samples                  3.8 mV          3.8 mV, tt             20 mV max      extracted
Output 30 to 35 us after power-up                     1.2 mV          6.5 mV, ss_hot         20 mV max      extracted
Gain-change excursion, DC light                       2.2 mV          3.6 mV, ss_cold        20 mV max      extracted
Gain-change excursion, 3 samples                                      14.6 mV, ss_cold       20 mV max      extracted
nbias move over the gain changes                      3.5 mV          4.3 mV, ss_hot         10 mV max      extracted
Buffer outputs over the gain changes                  0.60 to 0.70 V  0.29 V, ss_cold,       0.2 to 1.2 V   extracted
                                                                      DC light; 0.152 V,
                                                                      ss_cold, data, one
                                                                      run; 1.10 V, ff_hot,
                                                                      data
Model transimpedance less the transistors', 10 MHz    0.0022 dB       0.0028 dB, ff_cold     0.5 dB max     model
Model power-up until within 20 mV, codes 0 and 3      21.1 us         25.4 us, ss_cold       30 us max      model
Model bandwidth over the transistors', less one       0.01 %          0.82 %, ss_hot code 0  10 % max       model
Model time to within 50 mV less the transistors'      -0.82 us        -0.91 us, ss_cold      3 us max       model
Model mean from 25 to 30 us less the transistors'     0.26 mV         2.28 mV, ss_cold       5 mV max       model
====================================================  ==============  =====================  =============  =========

When 60 uA of DC light is lost at once, the photocurrent leaves while the sink still carries it, and the output swings to -0.77 V. It is back within 20 mV after 23 us and within 5 mV after 30 us. When the light returns, the output swings to +0.77 V and is back within 20 mV after 20 us (ss_hot, code 3, extracted, a scratch copy of the light_range testbench's deck with the light stepped from 60 uA to 0 and back after 40 us, run once). No row holds this recovery, and no other corner or code was run.

The limits of the gain-change, supply-rejection, ground-bounce, light-range, input-match and model-comparison rows are the project's own, since the specification names none of them. The model rows compare the model with the transistors at codes 0 and 3, where the transistors' own time to within 20 mV is 21.6 us at tt and 26.0 us at ss_cold, code 3. The worst of the 30 mismatch samples is 8.9 mV against 6.6 mV before the TIA pair and return-loop repairs. The netlist gained devices, which changes the samples' draws, and over 30 samples at ss_cold on the schematic the spread is about the same (sigma 4.0 mV against 3.6 mV).

Curves
------

Transimpedance at the four codes (``signoff sim signoff/habrix.toml ac --corner tt``, extracted):

.. image:: transimpedance_tt.png

The PRBS7 eye at 400 Mb/s, 4 to 36 uA with 50 ps edges, code 3, folded over two unit intervals, at tt and at ss_cold (``make eye`` and ``signoff sim signoff/habrix.toml eye --corner ss_cold``, extracted). The eye is 412 mV high at tt and 523 mV at ss_cold, where the transimpedance is highest. The lowest opening ratio of the eye row is 0.975, at ss_cold. Both pictures also show the first two unit intervals, as the output leaves its rest point.

.. image:: eye_tt.png

.. image:: eye_ss_cold.png

Input-referred current noise density at code 3 (``signoff sim signoff/habrix.toml noise --corner tt``, extracted), the output noise over the transimpedance at each frequency. It is 5.4 pA/rtHz at 10 MHz and 5.2 to 5.7 pA/rtHz from 3 MHz to 300 MHz. It rises below the loops' low-frequency corner, where the loops remove the signal as well as the noise, and above the bandwidth.

.. image:: noise_tt.png

Supply rejection at code 3, the differential output per volt of ripple on vdd referred to the input by the same run's transimpedance at each frequency, at tt and at ff_cold, the worst corner at 100 MHz (``make plots``, psrr testbench, extracted). It stays near 2 to 3 uA/V up to about 20 MHz at both corners and rises above that, faster at ff_cold, where the MIM is 12 % below the photodiode.

.. image:: psrr.png

Loop gain of both loops at code 3 (``signoff sim signoff/habrix.toml loops --corner tt --at gain=3``, extracted). The return loop crosses unity at 51.8 kHz with 91.7 deg of phase margin and the offset loop at 51.5 kHz with 88.1 deg. The offset loop crosses within 1 % of that at every code at tt and within 10 % at every corner. Neither integrator is ideal. The OTA output conductance limits the loop gain at 1 Hz to 25.7 dB for the return loop and 30.2 dB for the offset loop, and the offset loop absorbs what the return loop leaves.

.. image:: loops_tt.png

Power-up with 20 uA of photocurrent at code 3, transistors against the model with the parameters from the same run (``make model``). The output is first driven by the uncancelled photocurrent, the return integrator then brings the sink into conduction, and the offset integrator walks down from vdd to its reference.

.. image:: powerup_tt.png

The supply current moves with the corner, mostly in the two self-biased TIA inverters:

=================================  =====  =======  ======  =======  ======
Current (schematic, ``make op``)   tt     ss_cold  ss_hot  ff_cold  ff_hot
=================================  =====  =======  ======  =======  ======
each TIA (uA)                      873    370      501     1423     1453
vga1 tails (uA)                    601    621      570     621      563
vga2 tails (uA)                    613    632      574     638      575
buffer tails (uA)                  309    320      290     321      290
return loop (uA)                   2.2    2.0      2.1     2.3      2.3
offset loop (uA)                   58.9   56.0     55.9    61.7     59.5
supply, with the reference (mA)    3.35   2.39     2.51    4.51     4.42
=================================  =====  =======  ======  =======  ======

The buffer output common mode rests at 0.36 V (ss_cold) to 1.01 V (ff_hot). Under PRBS7 at code 3 each output moves between 0.20 V (ss_cold) and 1.09 V (ff_hot) (``make op``, schematic). The next stage must accept that range.

Blocks
------

==============  ===================================================================================================  =================
Block           Contents                                                                                             Current, tt
==============  ===================================================================================================  =================
tia, dummy tia  lvt inverter (6.6 um NMOS at 0.18 um, 70 um PMOS), 4.6 kohm rf with 12 fF across, both fed           0.87 mA each
                through 24 ohm and about 120 pF, the dummy's 300 fF MIM to vpd beside an idle copy of the sink
vga1            lvt pair, split 300 uA tails (100 uA into the sources at g1 = 0, the rest steered to the bleeder      0.6 mA
                node), 1.7 kohm loads, 3.3 kohm bleeders at g1 = 0, 1.1 or 3.5 kohm degeneration, 72 fF source
                capacitor at g1 = 1, make-before-break steering drive
vga2            lvt pair, split 300 uA tails (125 uA into the sources at g0 = 0), 1.8 kohm loads, 4 kohm bleeders     0.6 mA
                at g0 = 0, 1.05 or 1.65 kohm degeneration, 72 fF source capacitor at g0 = 1, steering drive as vga1
buffer          lvt source followers 120 um wide with 150 uA tails, 200 fF load per side                             0.3 mA
return_loop     50 kohm input filter, PMOS-input 5T OTA (160 um pair) with 60 kohm sources, C1 of 7 pF, 20 um lvt     1 uA and the sink
                sink on 6 kohm
offset_loop     1 MHz input filter, NMOS-input 5T OTA with 22 kohm sources and 47 kohm more at g0 = 1, C2 of 16 pF   59 uA
                to vdd, filtered reference diode, steering pair with 1.2 kohm degeneration at g1 = 0 and 3.2 kohm
                at g1 = 1, its gate held to vdd by 1 pF as its reference is
bias            20 uA diode, 50 kohm and 2 pF filter to nbias                                                        20 uA
decoupling      about 120 pF of gate oxide between vdd and vss
==============  ===================================================================================================  =================

The two loops cannot fight. The return loop forces the TIA outputs together, and the offset loop acts after that point. Both integrators start discharged: C1 at 0 V and C2 at vdd, so that integrator 2 powers up near its reference. Both loops break at a 10 kohm resistor between the integrator and the gate that it drives. The loops testbench injects its test currents across these resistors (Tian's method, "Striving for Small-Signal Stability", IEEE Circuits and Devices Magazine, 2001), because a testbench cannot insert a series source into the cell.

Every tail, pair, follower and integrator window keeps its margin over a PRBS7 period at every corner, and so do the steered tails at the low setting of each stage, where they sink the bleeders (codes 0 and 2, ``operating_point.rst``). The crossings beyond the sign-off corners are in ``crossed_corners.rst``.

Model
-----

``model/rx_frontend.sv`` is a real-number model of rx_frontend with the same pins (iin and ibias as currents, vdd and vss as voltages, outp and outn as voltages, g1 and g0 as logic). It runs in Icarus Verilog (``iverilog -g2012``) on a fixed step (100 ps by default, 250 ps in the power-up testbench, 10 ps in the tone testbench), and each block is a few lines of its equations:

==============  ============================================================================================
Block           Model
==============  ============================================================================================
TIA pair        vd - vt = R (iin - isink), shaped by (1 + N1 s) / (1 + D1 s + D2 s^2)
vga1, vga2      gain and shape for each level of its gain pin, tanh limits with their own top and bottom
steering pair   tanh of the integrator 2 output against vdd, for each level of g1, added at the stage-1 output
buffer          gain, shape, offset and output common mode
return loop     OTA 1 as a tanh-limited transconductance with its output conductance into C1, output window,
                sink as a degenerated square law, vg = vth + r i + k sqrt(i)
offset loop     1 MHz input filter, OTA 2 as above for each level of g0 into C2 tied to vdd, output window,
                the mirror's push fading like a triode's current as C2 leaves it no headroom near vdd
bias            every current limit scales with ibias, which ramps with the supply
==============  ============================================================================================

Both integrators start where the transistors do at power-up (C1 at 0 V, C2 at vdd). The model testbench ``model`` (``scripts/model.tcl``) characterises the extracted core at the corner on its own: the whole front end at 20 uA for the rest point and the reference transimpedance, then each block with its neighbours held at rest by voltage sources and both loops open (gain from AC at 10 MHz and a zero and two poles fitted to the block's own AC run from 10 MHz to 1.2 GHz, limits and OTA curves from operating points swept one by one, C1, C2 and the OTA output conductances from the current into the held integrator node at 10 kHz, the sink's current out of the held TIA input). It writes ``params.svh`` and ``params.txt`` in its run folder, runs the transistors' power-up and an AC run of the whole front end, then the model's power-up and a run of tones stepped across the model's roll-off (``model/rx_frontend_tone_tb.sv``), and prints the figures of both side by side. None of the compared figures is fitted by the characterisation except the 10 MHz transimpedance. Nothing is carried from one run to another.

==========  ============  =================  ===============  ====================  ===============
Corner,     Transistors,  Bandwidth (MHz),   Within 50 mV     Mean 25 to 30 us      Within 20 mV
code        10 MHz        transistors,       (us), tr.,       (mV), transistors,    (us), tr.,
            (dBohm)       model              model            model                 model
==========  ============  =================  ===============  ====================  ===============
tt, 0       63.39         485.2, 483.6       0, 0             -0.19, -0.12          14.1, 11.8
tt, 3       82.34         392.3, 392.3       18.4, 17.6       -3.31, -3.04          21.6, 21.1
ss_cold, 0  65.05         506.8, 505.7       0, 0             -0.97, -0.57          18.3, 15.9
ss_cold, 3  84.31         429.7, 429.4       22.9, 22.0       -13.79, -11.51        26.0, 25.4
ss_hot, 0   64.47         430.7, 434.3       0, 0             -1.62, -1.22          16.4, 13.4
ss_hot, 3   83.68         363.3, 364.1       21.3, 20.4       -12.93, -11.94        25.4, 25.0
ff_cold, 0  61.66         525.9, 523.7       0, 0             0.08, 0.08            11.3, 0
ff_cold, 3  80.33         421.9, 421.3       15.3, 14.5       -0.59, -0.62          18.1, 17.7
ff_hot, 0   60.96         439.0, 437.5       0, 0             -0.06, -0.04          0, 0
ff_hot, 3   79.53         366.0, 365.3       7.1, 6.8         -1.09, -1.14          17.1, 16.6
==========  ============  =================  ===============  ====================  ===============

The table is from the model testbench in the whole run of ``signoff run signoff/habrix.toml`` within CI on a clean clone of commit cd3d199 (extracted core, all five corners). The model's transimpedance at 10 MHz is within 0.003 dB of the transistors' everywhere, which checks that the blocks, characterised apart, compose to the whole front end. The bandwidth, the time to within 50 mV and the late mean are not fitted, and they agree within 0.82 %, 0.91 us and 2.3 mV. A time of 0 means that the output never leaves the band. The time to within 20 mV is printed but held by no row, because a record that stays just inside the band reads 0 (ff_cold, code 0, where the transistors leave 20 mV and the model does not). The model is the faster at power-up, by about 1 us to 50 mV at code 3, and its undershoot is smaller (power-up picture above). At code 0 neither output leaves 50 mV, so that row shows only that the model does not overshoot there.

A link-level testbench instantiates ``rx_frontend`` from ``model/rx_frontend.sv`` with the parameters of one corner, taken from ``params.svh`` in a run folder of the model testbench (its macro ``RX_PARAMETERS`` lists them all), and drives iin with the photocurrent in amperes and ibias with 20 uA. The model has no noise and no mismatch, and its signal path has a zero and two poles a block, so eye shapes and jitter still come from the transistors.

``make ramp`` runs a record too long for CI through the model with the parameters of ``make model`` at tt, code 3: power-up in the dark, then the light rises from 0 to 36 uA over 1 ms. The output stays within 1.9 mV of zero from the end of the dark period to the end of the ramp (``make ramp`` on commit 3eb32a9). Integrator 1 moves from 0.39 V to 0.84 V and integrator 2 from 1.14 V to 1.18 V, because the offset loop absorbs the error that the return loop's finite gain leaves at the TIA outputs. The model is not checked against the transistors in the dark.

Layout
------

The core is 959 um by 138 um (132,200 um2). ``make layout`` draws it with Magic from the kit's device generators (``layout/rx_core.tcl``), and it is clean in the kit's KLayout DRC deck and Magic's full rules, and matches circuits/rx_core.sp in LVS (``signoff run signoff/rx_core.toml``). The blocks stand in one row on shared supply rails: the core's decoupling capacitor, bias, the TIA supply filter's capacitor, the return loop, the TIA pair with its supply resistor, vga1, vga2, the steering cell of the offset loop, and the offset integrator with C2. A 10 um strap under the rails carries vss on metal1 to metal3 and vdd on metal4 and metal5, labelled as the supply pins, with vdd stacks down to the rail at least every 60 um, so that by sheet resistance no block sits more than about 1 ohm of rail from the strap. vtia runs from its capacitor to the TIA pair on a 6 um metal5 strap. iin and vpd leave the core side by side at its top edge. The two inputs are drawn alike: iin runs over the return loop to the sink, and din has a stub of the same length beside it that ends at the idle copy of the sink, so that both carry 52.6 fF of wiring and couple 4.8 to 4.9 fF to their own TIA outputs (inputcaps, extracted). The TIA and dummy inverters, both VGA input pairs and both OTA input pairs are common-centroid, and the split tails, loads, degeneration resistors, the sink and the return OTA's mirror are mirrored groups. In each VGA cell the always-on and the steered tail of each side share rows of 10.75 um fingers, mirrored about the cell's middle, with the steering switches beside them and the make-before-break drive in two blocks below. The source capacitor is two units back to back on that middle between the degeneration resistors, so that csp and csn each carry one bottom plate (11.16 and 11.19 fF extracted in vga1). The steering pair sits beside vga2, so the stage outputs run on short, thin tracks just above the VGAs and only slow nets cross to the integrator. The gain lines change while data arrives, so each runs on a track of its own with a vss track between it and the signal tracks, enters each stage at its middle, and passes both sides of every differential net alike (within 0.1 fF extracted). g0 also runs beside a vss track where it passes the steering gate of the offset loop, whose 10 kohm and 40 fF turned 3 fF of coupling into 20 mV glitches at the output. The picture is drawn from the built GDS by ``scripts/layoutplot.py``.

.. image:: layout.png

Testbenches
-----------

================  ===============================================================================================================
Testbench         What it runs and prints
================  ===============================================================================================================
eye               two PRBS7 periods from the operating point at 20 uA, code 3 or the given code; opening ratio, filtered OTA 2 input
ac                AC at every code; transimpedance, bandwidth, low-frequency corners, peaking, span and steps
noise             .noise at every code; input-referred and output noise
supply            20 ns transient at code 3; supply current including the bias reference
psrr              AC on the supply and then on the light, code 3; supply ripple referred to the input at 10, 100 and 250 MHz
bounce            20 uA DC, code 3, 1 nH and 0.2 ohm on vdd and vss with 20 pF between, 5.4 mA for 50 ps every 2.5 ns;
                  peak-to-peak output referred to the input
light_range       2 us transient at 0 uA and 60 uA of DC light, code 3; output offset, and a failure on more than 1 mV of drift
inputcaps         the extracted netlist's capacitors; wiring capacitance of iin and din, their coupling to vt and vd, mismatches
offset            2 us transient per mismatch sample; output offset, and a failure on more than 1 mV of drift
loops             loop gain of each loop at the given code, TIA peaking; phase margins and crossovers
startup           1 us supply ramp with 20 uA, 35 us transient; largest output from 30 to 35 us, settling time
data_offset       10 us of PRBS7 per mismatch sample; mean output over the last two periods
gain_change       20 uA DC, code 3 to 0, 0 to 3, then g0 alone, 12 us each; excursion, recovery, buffer output range, nbias move
gain_change_data  the same changes under PRBS7, 2 us each, at ff_hot; buffer output range
op                operating point, one PRBS7 period at codes 3, 0 and 2 (schematic); currents, switch drops, margins, output range
model             block runs at the corner, transistor power-up and AC, the model in Icarus (power-up and tones), at codes
                  0 and 3; model and transistors: transimpedance at 10 MHz, -3 dB bandwidth, time to stay within 50 mV
                  and within 20 mV, mean output from 25 to 30 us, with the differences
================  ===============================================================================================================

Every testbench instantiates rx_core and the buffer, feeds the gain pins through 1 kohm and the bias through a 10 Mohm, 0.2 pF source, loads each output with 200 fF, and models the photodiode as a current source with 300 fF across it behind 10 ohm, its cathode on the node that vpd is tied to. The wire between core and buffer is estimated at 20 fF per side in the buffer's schematic. Open items are listed in ``signoff/pending``.
