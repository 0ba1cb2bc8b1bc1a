Habrix receiver front end
=========================

Habrix converts the current of a photodiode into a differential voltage for a short-reach optical link in SKY130. The path is DC coupled from the photodiode to the output pins. A shunt-feedback inverter TIA drives one side of a pseudo-differential pair, and a matched dummy TIA with 300 fF at its input drives the other. A two-stage source-degenerated VGA follows, with four gain codes about 6.9 dB apart, and a pair of NMOS source followers drives the outputs. Two gm-C integrators centre the output. The return loop senses the TIA outputs and sinks the average photocurrent at the TIA input through a degenerated NMOS. The offset loop senses the stage-2 outputs through a 1 MHz filter and steers up to 50 uA between the stage-1 loads. Its steering pair loses about half its transconductance whenever g0 doubles stage 2, so the offset loop's crossover moves by at most 1.34 times between codes at any corner instead of the 2.2 times of the stage-2 step.

The core (rx_core) is drawn, and the buffer stays a schematic. All figures on this page are from the extracted rx_core with the buffer schematic, at the typical corner (tt, 1.8 V, 27 C) unless a corner is named, and come from the testbench runs of ``signoff run signoff/habrix.toml`` reported in the README. Saturation margins and block currents are from the schematic (``make op``), because they read device quantities that only the schematic names. The curves are from ``make plots`` on the extracted core.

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

Gain codes
----------

The code g1 g0 is binary. Stage 1 steps by 13 dB on g1 and stage 2 by 6.5 dB on g0, so no decoder is needed.

====  ==  ==  ========================================  =====================  ========================================
Code  g1  g0  Transimpedance at 10 MHz, tt (dBohm)      Bandwidth, tt (MHz)    Input-referred noise, tt (nA)
====  ==  ==  ========================================  =====================  ========================================
0     0   0   61.5                                      575                    441
1     0   1   68.4                                      385                    298
2     1   0   75.5                                      435                    101
3     1   1   82.3                                      321                    76
====  ==  ==  ========================================  =====================  ========================================

The noise is the output noise from 1 kHz to 250 MHz (``.noise``) over the transimpedance at 10 MHz. At codes 0 and 1 it is set by the split tails of vga1, whose noise leaves the pair almost whole when the degeneration is 8.5 kohm. The receiver's sensitivity is set at code 3.

.. image:: transimpedance_tt.png

Characteristics
---------------

================================================  =============  ====================  =============
Quantity                                          tt             worst corner          Limit
================================================  =============  ====================  =============
Transimpedance, code 3, 10 MHz                    82.3 dBohm     79.5 dBohm, ff_hot    78 dBohm min
-3 dB bandwidth, code 3                           321 MHz        283 MHz, ss_hot       250 MHz min
Low-frequency corner, any code                    89 kHz         107 kHz, ff_cold      150 kHz max
Gain span, code 3 over code 0                     20.8 dB        19.9 dB, ss_cold      18 dB min
Gain steps                                        6.9 to 7.1 dB  6.0 to 7.3 dB         4.5 to 7.5 dB
Input-referred noise, 1 kHz to 250 MHz, code 3    75.7 nA        tt only               200 nA max
Supply current at 1.8 V, with the bias reference  3.44 mA        tt only               10 mA max
Return-loop phase margin, any code                102.6 deg      101.6 deg, ff_cold    60 deg min
Offset-loop phase margin, any code                87.1 deg       86.2 deg, ss_cold     60 deg min
TIA peaking, any code                             0 dB           0.34 dB, ss_cold      1 dB max
PRBS7 eye opening over the mean level difference  0.986          0.983, ss_cold        0.6 min
PRBS7 eye opening at code 0                       0.981          0.952, ss_cold        0.6 min
Output offset, 30 mismatch samples                8.8 mV         8.9 mV, ss_hot        20 mV max
Output offset under PRBS7, 3 samples              1.7 mV         3.0 mV, ss_cold       20 mV max
Output 30 to 35 us after power-up                 0.13 mV        1.2 mV, ss_hot        20 mV max
================================================  =============  ====================  =============

The eye below is the PRBS7 pattern at 400 Mb/s, 4 to 36 uA with 50 ps edges, at code 3, folded over two unit intervals (``make eye``).

.. image:: eye_tt.png

The supply current moves with the corner, mostly in the two self-biased TIA inverters:

=================================  =====  =======  ======  =======  ======
Current (schematic, ``make op``)   tt     ss_cold  ss_hot  ff_cold  ff_hot
=================================  =====  =======  ======  =======  ======
each TIA (uA)                      917    382      519     1505     1529
vga1 tails (uA)                    603    623      571     622      564
vga2 tails (uA)                    613    633      575     638      575
buffer tails (uA)                  309    320      290     321      290
return loop (uA)                   4.4    4.4      4.2     4.7      4.4
offset loop (uA)                   58.9   56.0     55.9    61.7     59.5
supply, with the reference (mA)    3.44   2.42     2.56    4.68     4.57
=================================  =====  =======  ======  =======  ======

The buffer output common mode rests at 0.36 V (ss_cold) to 1.01 V (ff_hot). Under PRBS7 at code 3 each output moves between 0.22 V (ss_cold) and 1.09 V (ff_hot). The next stage must accept that range.

Blocks
------

==============  =================================================================================================  =================
Block           Contents                                                                                           Current, tt
==============  =================================================================================================  =================
tia, dummy tia  lvt inverter (6.6 um NMOS at 0.18 um, 64 um PMOS), 4.6 kohm rf with 12 fF across                  0.92 mA each
vga1            lvt pair, split 300 uA tails, 1.7 kohm loads, 1.1 or 8.5 kohm degeneration                        0.6 mA
vga2            lvt pair, split 300 uA tails, 1.8 kohm loads, 1.05 or 3.1 kohm degeneration                        0.6 mA
buffer          lvt source followers 120 um wide with 150 uA tails, 200 fF load per side                           0.3 mA
return_loop     PMOS-input 5T OTA with 45 kohm sources, C1 of 7 pF, sink with 10 kohm                              2 uA and the sink
offset_loop     1 MHz input filter, NMOS-input 5T OTA, C2 of 16 pF to vdd, filtered reference diode, steering pair  59 uA
bias            20 uA diode, 50 kohm and 2 pF filter to nbias                                                      20 uA
==============  =================================================================================================  =================

The two loops cannot fight. The return loop forces the TIA outputs together, and the offset loop acts after that point. Both integrators start discharged: C1 at 0 V and C2 at vdd, so that integrator 2 powers up near its reference. Both loops break at a 10 kohm resistor between the integrator and the gate that it drives. The loops testbench injects its test currents across these resistors (Tian's method, "Striving for Small-Signal Stability", IEEE Circuits and Devices Magazine, 2001), because a testbench cannot insert a series source into the cell.

Every tail, pair, follower and integrator window keeps its margin over a PRBS7 period at every corner (``operating_point.rst``). The crossings beyond the sign-off corners are in ``crossed_corners.rst``.

Layout
------

The core is 578 um by 120 um (69,500 um2). ``make layout`` draws it with Magic from the kit's device generators (``layout/rx_core.tcl``), and it is clean in the kit's KLayout DRC deck and Magic's full rules, and matches circuits/rx_core.sp in LVS (``signoff run signoff/rx_core.toml``). The blocks stand in one row on shared supply rails, in signal order: bias, return loop, the TIA pair, vga1, vga2, the steering cell of the offset loop, and the offset integrator with C2. The TIA and dummy inverters, both VGA input pairs and both OTA input pairs are common-centroid, and the split tails, loads, degeneration resistors, the sink and its mirror copy are mirrored groups. The steering pair sits beside vga2, so the stage outputs run on short, thin tracks just above the VGAs and only slow nets cross to the integrator. The picture is drawn from the built GDS by ``scripts/layoutplot.py``.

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
op           operating point and one PRBS7 period at code 3 (schematic); block currents, saturation margins, output range
===========  ===============================================================================================================

Every testbench instantiates rx_core and the buffer, feeds the gain pins through 1 kohm and the bias through a 10 Mohm, 0.2 pF source, loads each output with 200 fF, and models the photodiode as a current source with 300 fF across it behind 10 ohm. The wire between core and buffer is estimated at 20 fF per side in the buffer's schematic. Open items are listed in ``signoff/pending``.
