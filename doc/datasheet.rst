Habrix receiver front end
=========================

Habrix converts the current of a photodiode into a differential voltage for a short-reach optical link in SKY130. The path is DC coupled from the photodiode to the output pins. A shunt-feedback inverter TIA drives one side of a pseudo-differential pair, and a matched dummy TIA with 300 fF at its input drives the other. A two-stage source-degenerated VGA follows, with four gain codes about 6.3 dB apart, and a pair of NMOS source followers drives the outputs. Two gm-C integrators centre the output. The return loop senses the TIA outputs and sinks the average photocurrent at the TIA input through a degenerated NMOS. The offset loop senses the stage-2 outputs through a 1 MHz filter and steers up to 50 uA between the stage-1 loads. Its steering pair loses about half its transconductance whenever g0 doubles stage 2, so the stage-2 step does not move the offset loop's crossover. The stage-1 output impedance, where the correction is injected, is 1.5 times lower at g1 = 0, so the crossover moves by at most 1.64 times between codes at any corner.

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
outp, outn  output     differential output, outp - outn rises with photocurrent
g1, g0      input      gain code, CMOS levels, static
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
Photodiode                  300 fF junction, 4 uA to 36 uA, 20 uA average
Data                        NRZ to 400 Mb/s with 50 ps edges
Output load                 200 fF per side
Gain pins                   CMOS levels, static
==========================  ====================================================

Gain codes
----------

The code g1 g0 is binary. Stage 1 steps by 12.2 dB on g1 and stage 2 by 6.7 dB on g0 at tt, so no decoder is needed. The span is held near 19 dB rather than the 19.5 dB of the plan, because every dB taken from code 0 raises its input-referred noise.

====  ==  ==  ========================================  =====================  ========================================
Code  g1  g0  Transimpedance at 10 MHz, tt (dBohm)      Bandwidth, tt (MHz)    Input-referred noise, tt (nA)
====  ==  ==  ========================================  =====================  ========================================
0     0   0   63.4                                      474                    178
1     0   1   70.1                                      410                    158
2     1   0   75.6                                      425                    80
3     1   1   82.4                                      365                    76
====  ==  ==  ========================================  =====================  ========================================

The noise is the output noise from 1 kHz to 250 MHz (``.noise``) over the transimpedance at 10 MHz, and the specification's 200 nA holds at every code. Each stage runs its pair on part of its tail current at its low setting (100 uA in vga1, 125 uA in vga2, against 300 uA), and a bleeder carries the rest of the load current into a common sink, because a split tail's noise leaves a heavily degenerated pair almost whole. The supply current is the same at every code. ``make noise`` lists the largest contributions by device at every code. The receiver's sensitivity is set at code 3.

.. image:: transimpedance_tt.png

Electrical characteristics
--------------------------

Each worst figure is the one nearest its limit over the five sign-off corners (tt, ss_cold and ss_hot at 1.62 V, ff_cold and ff_hot at 1.98 V, 0 C and 85 C, resistors and capacitors at the matching extreme) and, where a row asks, over gain codes and mismatch samples. Every figure in the table comes from the last whole run of ``signoff run signoff/habrix.toml``, the sign-off step of ``make test`` (results table in the README).

===================================================  ==============  =====================  =============  =========
Characteristic                                       tt              Worst                  Limit          Source
===================================================  ==============  =====================  =============  =========
Transimpedance, code 3, 10 MHz                       82.4 dBohm      79.5 dBohm, ff_hot     78 dBohm min   extracted
-3 dB bandwidth, code 3                              365 MHz         335 MHz, ss_hot        250 MHz min    extracted
Low-frequency corner, any code                       85 kHz          102 kHz, ff_cold       150 kHz max    extracted
Gain span, code 3 over code 0                        19.0 dB         18.6 dB, ff_hot        18 dB min      extracted
Gain steps                                           5.5 to 6.7 dB   5.3 to 6.9 dB          4.5 to 7.5 dB  extracted
Input-referred noise, 1 kHz to 250 MHz, code 3       76.2 nA         tt only                200 nA max     extracted
Input-referred noise, codes 0 to 2, highest          178 nA, code 0  tt only                200 nA max     extracted
Supply current at 1.8 V, with the bias reference     3.44 mA         tt only                10 mA max      extracted
Return-loop phase margin, any code                   102.6 deg       101.6 deg, ff_cold     60 deg min     extracted
Offset-loop phase margin, any code                   87.7 deg        86.8 deg, ss_cold      60 deg min     extracted
TIA peaking, any code                                0.01 dB         0.39 dB, ss_cold       1 dB max       extracted
PRBS7 eye opening over the mean level difference     0.986           0.964, ss_cold         0.6 min        extracted
PRBS7 eye opening at code 0                          0.986           0.968, ss_cold         0.6 min        extracted
Output offset, 30 mismatch samples                   6.0 mV          6.1 mV, ss_cold        20 mV max      extracted
Output offset under PRBS7, 3 samples                 8.5 mV          11.0 mV, ss_cold       20 mV max      extracted
Output 30 to 35 us after power-up                    0.17 mV         1.4 mV, ss_hot         20 mV max      extracted
Model transimpedance less the transistors', 10 MHz   0.0008 dB       0.0078 dB, ss_hot      0.5 dB max     model
Model power-up until within 20 mV, codes 0 and 3     16.6 us         20.3 us, ss_cold       30 us max      model
===================================================  ==============  =====================  =============  =========

The transistors' own power-up time, printed by the model testbench beside the model's, is 17.1 us at tt and 20.4 us at ss_hot, code 3. Under PRBS7 the mean output moves by 1.5 to 5.5 mV in the negative direction from the offset of the same mismatch sample without data, least at ff_hot and most at ss_cold. The 11.0 mV of sample 3 at ss_cold is 6.1 mV without data. The data_offset testbench prints this shift (shift_mv), -4.4 to -5.5 mV over the three samples at ss_cold, against -3.8 to -4.1 mV before the VGA stages had switched tails.

Curves
------

Transimpedance at the four codes (``signoff sim signoff/habrix.toml ac --corner tt``, extracted):

.. image:: transimpedance_tt.png

The PRBS7 eye at 400 Mb/s, 4 to 36 uA with 50 ps edges, code 3, folded over two unit intervals, at tt and at ss_cold, the worst corner of the eye row (``make eye`` and ``signoff sim signoff/habrix.toml eye --corner ss_cold``, extracted). The eye is 410 mV high at tt and 519 mV at ss_cold, where the transimpedance is highest. Both pictures also show the first two unit intervals, as the output leaves its rest point.

.. image:: eye_tt.png

.. image:: eye_ss_cold.png

Input-referred current noise density at code 3 (``signoff sim signoff/habrix.toml noise --corner tt``, extracted), the output noise over the transimpedance at each frequency. It is 5.2 pA/rtHz at 10 MHz and 5.1 to 5.6 pA/rtHz from 3 MHz to 300 MHz. It rises below the loops' low-frequency corner, where the loops remove the signal as well as the noise, and above the bandwidth.

.. image:: noise_tt.png

Loop gain of both loops at code 3 (``signoff sim signoff/habrix.toml loops --corner tt --at gain=3``, extracted). The return loop crosses unity at 48.0 kHz with 102.6 deg of phase margin and the offset loop at 61.8 kHz with 87.7 deg. Neither integrator is ideal. The OTA output conductance limits the loop gain at 1 Hz to 13.2 dB for the return loop and 29.3 dB for the offset loop, and the offset loop absorbs what the return loop leaves.

.. image:: loops_tt.png

Power-up with 20 uA of photocurrent at code 3, transistors against the model with the parameters from the same run (``make model``). The output is first driven by the uncancelled photocurrent, the return integrator then brings the sink into conduction, and the offset integrator walks down from vdd to its reference.

.. image:: powerup_tt.png

The supply current moves with the corner, mostly in the two self-biased TIA inverters:

=================================  =====  =======  ======  =======  ======
Current (schematic, ``make op``)   tt     ss_cold  ss_hot  ff_cold  ff_hot
=================================  =====  =======  ======  =======  ======
each TIA (uA)                      917    382      519     1505     1529
vga1 tails (uA)                    603    623      571     622      564
vga2 tails (uA)                    613    633      575     639      576
buffer tails (uA)                  309    320      290     321      290
return loop (uA)                   4.4    4.4      4.2     4.7      4.4
offset loop (uA)                   58.9   56.0     55.9    61.7     59.5
supply, with the reference (mA)    3.44   2.42     2.56    4.68     4.57
=================================  =====  =======  ======  =======  ======

The buffer output common mode rests at 0.36 V (ss_cold) to 1.01 V (ff_hot). Under PRBS7 at code 3 each output moves between 0.20 V (ss_cold) and 1.09 V (ff_hot). The next stage must accept that range.

Blocks
------

==============  ==================================================================================================  =================
Block           Contents                                                                                            Current, tt
==============  ==================================================================================================  =================
tia, dummy tia  lvt inverter (6.6 um NMOS at 0.18 um, 64 um PMOS), 4.6 kohm rf with 12 fF across                    0.92 mA each
vga1            lvt pair, split 300 uA tails (100 uA at g1 = 0), 1.7 kohm loads, 3.3 kohm bleeders at g1 = 0,       0.6 mA
                1.1 or 3.5 kohm degeneration, 72 fF source capacitor at g1 = 1
vga2            lvt pair, split 300 uA tails (125 uA at g0 = 0), 1.8 kohm loads, 4 kohm bleeders at g0 = 0,         0.6 mA
                1.05 or 1.65 kohm degeneration, 72 fF source capacitor at g0 = 1
buffer          lvt source followers 120 um wide with 150 uA tails, 200 fF load per side                            0.3 mA
return_loop     PMOS-input 5T OTA with 45 kohm sources, C1 of 7 pF, sink with 10 kohm                               2 uA and the sink
offset_loop     1 MHz input filter, NMOS-input 5T OTA, C2 of 16 pF to vdd, filtered reference diode, steering pair  59 uA
bias            20 uA diode, 50 kohm and 2 pF filter to nbias                                                       20 uA
==============  ==================================================================================================  =================

The two loops cannot fight. The return loop forces the TIA outputs together, and the offset loop acts after that point. Both integrators start discharged: C1 at 0 V and C2 at vdd, so that integrator 2 powers up near its reference. Both loops break at a 10 kohm resistor between the integrator and the gate that it drives. The loops testbench injects its test currents across these resistors (Tian's method, "Striving for Small-Signal Stability", IEEE Circuits and Devices Magazine, 2001), because a testbench cannot insert a series source into the cell.

Every tail, pair, follower and integrator window keeps its margin over a PRBS7 period at every corner, and so does each bleeder sink at code 0, where it conducts (``operating_point.rst``). The crossings beyond the sign-off corners are in ``crossed_corners.rst``.

Model
-----

``model/rx_frontend.sv`` is a real-number model of rx_frontend with the same pins (iin and ibias as currents, vdd and vss as voltages, outp and outn as voltages, g1 and g0 as logic). It runs in Icarus Verilog (``iverilog -g2012``) on a fixed step of 100 ps, and each block is a few lines of its equations:

==============  ============================================================================================
Block           Model
==============  ============================================================================================
TIA pair        vd - vt = R (iin - isink), one pole
vga1, vga2      gain and pole for each level of its gain pin, tanh limits with their own top and bottom
steering pair   tanh of the integrator 2 output against vdd, for each level of g0, added at the stage-1 output
buffer          gain, pole, offset and output common mode
return loop     OTA 1 as a tanh-limited transconductance with its output conductance into C1, output window,
                sink as a degenerated square law, vg = vth + r i + k sqrt(i)
offset loop     1 MHz input filter, OTA 2 as above into C2 tied to vdd, output window
bias            every current limit scales with ibias, which ramps with the supply
==============  ============================================================================================

Both integrators start where the transistors do at power-up (C1 at 0 V, C2 at vdd). The model testbench ``model`` (``scripts/model.tcl``) characterises the extracted core at the corner on its own: the whole front end at 20 uA for the rest point and the reference transimpedance, then each block with its neighbours held at rest by voltage sources and both loops open (gain and pole from AC, limits and OTA curves from operating points swept one by one, C1, C2 and the OTA output conductances from the current into the held integrator node at 10 kHz, the sink's current out of the held TIA input). It writes ``params.svh`` and ``params.txt`` in its run folder, runs the transistors' power-up and the model, and prints both figures and the transistors' own power-up time. Nothing is carried from one run to another.

================  ===================  ==================  =====================  ==================
Corner, code      Transistors, 10 MHz  Model less the      Power-up, transistors  Power-up, model
                  (dBohm)              transistors (dB)    (us)                   (us)
================  ===================  ==================  =====================  ==================
tt, 0             63.39                -0.0008             15.1                   16.6
tt, 3             82.36                0.0008              17.1                   16.5
ss_cold, 0        65.04                -0.0028             19.5                   20.3
ss_cold, 3        84.30                0.0008              19.9                   19.0
ss_hot, 0         64.47                -0.0078             17.6                   19.7
ss_hot, 3         83.69                0.0005              20.4                   19.6
ff_cold, 0        61.67                0.0002              12.2                   13.5
ff_cold, 3        80.35                0.0010              14.3                   14.0
ff_hot, 0         60.97                -0.0005             0 (never out)          11.5
ff_hot, 3         79.54                0.0012              14.0                   14.1
================  ===================  ==================  =====================  ==================

The table is from the model testbench in the last whole run of ``signoff run signoff/habrix.toml`` (extracted core, all five corners). The transimpedance agrees closely because the model's gains are the blocks' own gains at 10 MHz taken below their poles. The figure checks that the blocks, characterised apart, compose to the whole front end and that the model's signal path carries them. The power-up times agree within 2.1 us (ss_hot, code 0) wherever the transistors leave the 20 mV band. At ff_hot and code 0 the transistors' output reaches only -18.4 mV near 8 us and so never leaves it, while the model's reaches -26.5 mV and returns at 11.5 us. In every run the model's return integrator already rises during the supply ramp, where the transistors' stays at 0 V until the supply is up (power-up picture above).

A link-level testbench instantiates ``rx_frontend`` from ``model/rx_frontend.sv`` with the parameters of one corner, taken from ``params.svh`` in a run folder of the model testbench (its macro ``RX_PARAMETERS`` lists them all), and drives iin with the photocurrent in amperes and ibias with 20 uA. The model has no noise and no mismatch, and its signal path has one pole a block, so eye shapes and jitter still come from the transistors.

``make ramp`` runs a record too long for CI through the model with the parameters of ``make model`` at tt, code 3: power-up in the dark, then the light rises from 0 to 36 uA over 1 ms. The output stays within 2.0 mV of zero from the end of the dark period to the end of the ramp, its largest excursion being at the start in the dark. Integrator 1 moves from 0.67 V to 1.16 V and integrator 2 from 0.99 V to 1.23 V, inside its window of 0.63 V to 1.71 V, because the offset loop absorbs the error that the return loop's finite gain leaves at the TIA outputs. The model is not checked against the transistors in the dark.

Layout
------

The core is 607 um by 120 um (73,000 um2). ``make layout`` draws it with Magic from the kit's device generators (``layout/rx_core.tcl``), and it is clean in the kit's KLayout DRC deck and Magic's full rules, and matches circuits/rx_core.sp in LVS (``signoff run signoff/rx_core.toml``). The blocks stand in one row on shared supply rails, in signal order: bias, return loop, the TIA pair, vga1, vga2, the steering cell of the offset loop, and the offset integrator with C2. The TIA and dummy inverters, both VGA input pairs and both OTA input pairs are common-centroid, and the split tails, loads, degeneration resistors, the sink and its mirror copy are mirrored groups. In each VGA cell the bleeder sink, the always-on tail and the switched tail of each side share two rows of 10.75 um fingers, mirrored about the cell's middle, and the source capacitor sits on that middle between the degeneration resistors, with its plates leaving on either side. The steering pair sits beside vga2, so the stage outputs run on short, thin tracks just above the VGAs and only slow nets cross to the integrator. The picture is drawn from the built GDS by ``scripts/layoutplot.py``.

.. image:: layout.png

Testbenches
-----------

===========  ===============================================================================================================
Testbench    What it runs and prints
===========  ===============================================================================================================
eye          two PRBS7 periods from the operating point at 20 uA, code 3 or the given code; opening ratio, filtered OTA 2 input
ac           AC at every code; transimpedance, bandwidth, low-frequency corners, peaking, span and steps
noise        .noise at every code; input-referred and output noise
supply       20 ns transient at code 3; supply current including the bias reference
offset       2 us transient per mismatch sample; output offset, and a failure on more than 1 mV of drift
loops        loop gain of each loop at the given code, TIA peaking; phase margins and crossovers
startup      1 us supply ramp with 20 uA, 35 us transient; largest output from 30 to 35 us, settling time
data_offset  10 us of PRBS7 per mismatch sample; mean output over the last two periods
op           operating point, one PRBS7 period at code 3 and one at code 0 (schematic); currents, margins, output range
model        block runs at the corner, transistor power-up, the model in Icarus, at codes 0 and 3; model less transistor
             transimpedance at 10 MHz, power-up time of the model and of the transistors
===========  ===============================================================================================================

Every testbench instantiates rx_core and the buffer, feeds the gain pins through 1 kohm and the bias through a 10 Mohm, 0.2 pF source, loads each output with 200 fF, and models the photodiode as a current source with 300 fF across it behind 10 ohm. The wire between core and buffer is estimated at 20 fF per side in the buffer's schematic. Open items are listed in ``signoff/pending``.
