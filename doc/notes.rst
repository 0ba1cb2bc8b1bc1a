Design notes
============

Each entry is a failure met while the circuit was brought up, repaired and drawn, with its cause and the fix. Figures come from ``signoff sim`` runs of one testbench at one corner, or from a scratch copy of such a run's deck, changed as the entry says and run in ngspice with signoff's settings. Each entry says whether the run used the schematic or the extracted layout.

VGA gains short of the plan
---------------------------

The first stage-1 sizing gave steps of 9.6 dB in stage 1 and 5.5 dB in stage 2 instead of 13 dB and 6.5 dB. Two effects were missing from the hand formula RL / (1/gm + Rs/2). The pair sources carry the signal with the bulk at vss, so the body effect scales the gain by about gm / (gm + gmb). The split tails also shunt the degeneration with twice their output resistance, which was only 8.5 kohm for a 0.5 um tail at 0.24 V. The tails now have 1 um channels, and the degeneration resistors were sized from simulated gains at tt with the tail resistance included.

Headroom at ss_cold
-------------------

With standard-threshold inverter devices the TIA tripped at 0.74 V and drew only 72 uA at ss_cold. The vga1 tails then sat at 93 mV in deep triode, their output resistance of 830 ohm shorted the low-gain degeneration, and the gain span fell to 9.9 dB. The inverter now uses lvt devices on both sides with a wide PMOS, which lifts the trip point to 0.89 V at ss_cold. The VGA pairs were widened for moderate inversion, and the bias diode was widened so that every tail runs about 0.1 V from saturation.

Mirror ratios across channel lengths
------------------------------------

Tails drawn at 1 um from a 0.5 um bias diode carried 495 uA instead of 300 uA, because the short diode has the higher threshold. The tail widths were scaled down from simulation. Every small mirror (the OTA tails and the reference diode) was set the same way.

Offset-loop reference too low
-----------------------------

The first offset-loop reference sat 1.18 V below vdd, because the PMOS mirror carried 3.3 uA in strong inversion with 100 kohm in its sources. The steering gates then sat at 0.62 V and their tails were crushed to 14 uA of 25 uA. The mirror and the reference diode are now wide weak-inversion PMOS devices with 40 kohm sources, and the reference sits near 1.16 V at tt.

Slow power-up
-------------

The start-up testbench read -18.5 mV between 30 and 35 us at tt. Integrator 2 starts at vdd, 0.6 V from its reference, and the offset loop's crossover was only about 23 kHz at code 3, so it undershot by 88 mV once the return loop had settled and then recovered with a 7 us time constant. The offset OTA now has a 4 uA tail with 40 kohm sources, and the return OTA has 60 kohm sources. Both loops settle within 20 mV by 16 us at tt and 19.6 us at ss_cold, and the low-frequency corner rose from about 45 kHz to at most 131 kHz (ff_cold, code 1).

TIA peaking at the slow corners
-------------------------------

The loops testbench showed 2.0 dB of TIA peaking at ss_cold and 1.5 dB at ss_hot, where the inverter has its highest gain and lowest gm. A 12 fF MIM capacitor across the feedback resistor brings the worst case to 0.38 dB (ss_cold, code 0). It cost about 8 % of bandwidth at code 3. With the wider TIA PMOS of the next note, ss_cold peaks by 1.3 dB without the capacitor and by 0.29 dB with it.

vga1 tail margin with vt low
----------------------------

The operating-point table gave 42 mV of vga1 tail margin at ss_cold with vt at the bottom of its swing, against the 50 mV that the plan sets. Widening the TIA PMOS from 40 um to 56 um lifts the trip point by about 20 mV and gives 60 mV.

Peaking at the low-gain codes
-----------------------------

At g1 = 0 the capacitance of the large tail devices bypasses the 9.2 kohm degeneration near 250 MHz, and the transimpedance at codes 0 and 1 peaked by up to 5.3 dB. A 100 fF MIM capacitor across the stage-1 loads, switched in by PMOS devices while g1 is low, places a pole on that zero. An NMOS switch on an inverted g1 did not work, because its source sits near 1.1 V and the body effect leaves it almost off. The residual peak above the 10 MHz value is 2.3 dB at code 0 at ss_cold, where the PMOS switches have the least overdrive, and at most 0.8 dB at every other corner and code. A wider switch would remove it but loads v1 at code 3, whose bandwidth row has the least margin at ss_hot.

Loop gain inside a cell
-----------------------

The loops testbench cannot insert a series source into the cells, because signoff replaces any copy of a cell that a deck defines. Each integrator therefore drives its gate through a 10 kohm resistor. A current from one end of that resistor to the other is the Norton equivalent of a series voltage source, which makes Tian's probe exact with current sources only. The resistance is measured in the same run at 1 Hz.

Tails in triode under data at ss_cold
-------------------------------------

Reading the saturation margins over a PRBS7 period (``make op``, schematic) showed the buffer tails 60 mV below vdsat at ss_cold, the vga2 tails 3 mV above it and the vga1 tails 48 mV above it. The stage outputs sat low because each load dropped 0.75 V at the high resistor corner, and each follower and pair lost another 0.67 V of gate-source drop. Shortening the vga2 loads by 10 % and doubling the follower width brought the buffer tails to 13 mV only. Shortening the vga1 loads and cutting the buffer current to 210 uA a side gave 26 mV. Shortening the vga2 loads further and halving the buffer current to 150 uA a side gave 68 mV, and a wider TIA PMOS (64 um) lifted the vga1 tails to 63 mV. With the later changes of this page every tail and pair keeps at least 58 mV at ss_cold (``doc/operating_point.rst``).

Return OTA tail out of saturation
---------------------------------

A ten times wider OTA 1 tail lowered its vdsat from 222 mV to 83 mV at ss_cold, but its drain-source voltage fell to 76 mV, because the tail now carried its full current and the input pair's gate-source drop of 0.59 V left no room. A short, wide input pair (40 um at 0.5 um) cuts that drop to 0.49 V, and 45 kohm sources with a 7 pF C1 keep the transconductance ratio and the crossover. The tail keeps 58 mV under data at ss_cold.

Code-0 noise
------------

Filtering the steering reference (150 kohm into 1.8 pF) cut the code-0 output noise from 707 uV to 659 uV at tt. The rest comes from the split tails of vga1: with 8.5 kohm of degeneration nearly all of a tail's noise current leaves through one side of the pair. A quieter tail needs a lower gm at the same current, so a larger vdsat, and the vga1 tails have 63 mV to spare at ss_cold. The input-referred noise stays near 460 nA at code 0 and 310 nA at code 1, against the 200 nA of the stretch rows.

Noise at the low gain codes
---------------------------

With the noise row held at every code, codes 0 and 1 gave 441 nA and 298 nA at tt on the extracted core. ``make noise`` breaks the output noise down by device with ngspice's noise contributions, the fingers of one drawn device taken together. On the extracted core before the change below it gave, in uV at the output over 1 kHz to 250 MHz:

====================================  ========  ========
Device                                Code 0    Code 1
====================================  ========  ========
vga2 split tails, each                264       209
vga1 split tails, each                212       453
vga2 switched segment                 73        below 82
vga2 loads, each                      65        below 82
offset-loop gate resistor             56        below 82
vga1 loads, each                      51        109
steering tails, each                  below 51  91
total                                 524       782
====================================  ========  ========

At code 0 the stage-2 tails set the noise, not the vga1 tails that the earlier entry names. A split tail's noise current leaves a heavily degenerated pair almost whole through one load, so a stage at its low setting puts about i_n RL of each tail on its output whatever its gain. At code 0 the transimpedance is only 1.2 kohm, and the stage-2 output floor is referred to the input through it. A quieter tail of the same current needs more vdsat, which ss_cold does not leave, and more current in the same structure lowers the noise only as its square root.

The fix works on the tail current at the low setting. Each tail is split into an always-on part and a part whose gate a switch takes to vss when the stage's gain pin is low. The load current that the switched part carried then flows through two resistors from the outputs into one common sink, so the output level moves by less than 9 mV (ss_cold), and the sink's noise reaches both outputs alike. The low setting needs little gm under heavy degeneration, so the pair runs on 100 uA (vga1) or 125 uA (vga2) of 300 uA there. The tail noise falls with the current, the bleeder resistors lower the output impedance, and the degeneration for the same gain is lower. The supply current is unchanged at every code. The bleeder lowers the stage-1 impedance at g1 = 0 by 1.5 times, and the offset loop's crossover with it, because its injection point is the stage-1 load.

The attempts, each from ``signoff sim signoff/habrix.toml noise --corner tt --schematic`` unless stated:

#. Switched tails and bleeders in both stages, pair at 100 uA at the low setting: 187 nA at code 0 and 169 nA at code 1, span 20.4 dB.
#. Less degeneration at the low settings, for a span of 18.8 dB at tt instead of 20.4 dB: 168 nA and 159 nA. The worst span is 18.6 dB (ff_cold).
#. vga2 at 125 uA at its low setting, because at 100 uA its sink kept only 23 mV over vdsat under data at ss_cold: 180 nA and 161 nA.

Two other changes were tried and not kept: vga1 at 75 uA at its low setting (181 nA and 170 nA, because the gain fell with gm) and vga2 tails at 2 um (183 nA at both codes, and the vga2 tail margin at ss_cold fell from 104 mV to 62 mV). On the extracted core the noise is 178, 158, 80 and 76 nA at codes 0 to 3. The largest contributions left at code 0 are the vga2 always-on tails (97 uV each), the vga1 always-on tails (79 uV each) and the vga2 loads (47 uV each).

Operating points outside signoff's settings
-------------------------------------------

A copy of a testbench deck run by plain ``ngspice -b`` gave the vga2 bleeder sink 95 mV over vdsat at ss_cold, code 0, while the same deck under ``signoff sim`` gave 23 mV under data. signoff's start-up file sets ``ngbehavior=hsa``, which the kit's device models need, and without it the transistors read differently. Every figure here now comes from ``signoff sim`` or from a deck run with signoff's start-up file (``scripts/noisebreak.tcl`` points ngspice at it), and vga2 runs on 125 uA at its low setting.

Pins not found in the top cell
------------------------------

The first top cell read each block's pin positions with ``findlabel`` after loading the block, which found nothing unless the block was also selected as the top of the window. Every riser after the first landed at the previous pin's place, and LVS found ibias shorted to g1 and von to nbias. The top cell now selects the block before it looks up a pin.

Probes lost on the extracted core
---------------------------------

The first loops run on the extracted core found no crossing of either loop gain. signoff maps a probe such as xcore.xreturn.out onto the flat net xcore.xreturn_out only where the deck itself instantiates the drawn cell, and the testbenches reached rx_core through rx_frontend, so the test currents drove floating nodes. The testbenches now instantiate rx_core and the buffer directly, and the loops testbench names both loops' probes in full, because a name built from a control variable is not mapped. A loops run at tt on the first extraction then gave 102.9 deg at 47 kHz for the return loop and 87.2 deg at 68 kHz for the offset loop, against 102.9 deg at 50 kHz and 87.2 deg at 71 kHz on the schematic.

Bandwidth lost on extraction
----------------------------

On the first extraction the bandwidth at ss_hot fell from 305 MHz to 241 MHz. The stage-1 outputs carried 94 fF of wiring each and the stage-2 outputs 49 fF, against the 15 fF and 10 fF estimated on the schematic. About 36 fF of the stage-1 figure is inside vga1, where the drain straps of the interleaved pair run beside its source straps, and most of the rest was the route to the steering pair in the middle of the offset-loop cell, 120 um away, over tracks that ran above the tallest block. The steering pair, its tails and the input filter resistors of the offset loop now form a cell of their own beside vga2, so only slow nets reach the integrator. The fast nets run on thin tracks just above the VGAs at a 3 um pitch. The stage loads and degeneration were shortened by 8 %, which costs 0.4 dB of transimpedance. The stage-1 outputs now carry 74 fF and the stage-2 outputs 42 fF, and the extracted bandwidth at ss_hot was 274 MHz, 283 MHz with the TIA change of the next entry.

Data-offset runs on the extracted core
--------------------------------------

A 10 us PRBS7 run took 830 s for each mismatch sample on the extracted core against 83 s on the schematic, because the extracted netlist has each finger as a device of its own (348 devices against 79). Its largest time step went from 50 ps to 500 ps, a fifth of a bit, which moves the mean output by 0.01 mV at tt on the schematic and runs five times faster.

Bandwidth at the fast, hot, high-resistance crossing
----------------------------------------------------

``make crossed`` runs the crossings that the supply, temperature and process ranges allow. At ff with 1.98 V, 85 C and the resistors and capacitors at their high corner, the bandwidth at code 3 fell to 244 MHz on the schematic. The resistors are at their high corner and hot there, and the TIA inverter, which draws 1.5 mA at 85 C and 1.98 V, has its least open-loop gain, so the TIA alone closed at 390 MHz against 590 MHz at tt on the extracted core before the third change below. Three changes were tried:

#. A smaller feedback capacitor (8 fF instead of 12 fF) gave 251 MHz on the schematic, but the TIA peaking at ss_cold rose to 0.39 dB, leaving too little for extraction. It was not kept.
#. The stage loads and degeneration 8 % shorter, made for the bandwidth lost on extraction, gave 221 MHz on the extracted core.
#. A TIA NMOS of 0.18 um instead of 0.15 um (6.6 um wide, so the trip point stays put) raises the inverter's output resistance. The extracted bandwidth at that crossing rose to 237 MHz, and at tt from 303 MHz to 321 MHz.

None of the three changed the structure at the cause, which is the stage poles with the loads at their high corner. The fourth change is capacitive degeneration in both stages: a MIM capacitor across the sources of each pair, switched in by two NMOS devices when the stage's gain pin is high. Its zero sits near the stage's output pole at the high setting, where the degeneration is 1.1 kohm, and it is switched out at the low setting, where it would peak the heavily degenerated stage. A 50 fF capacitor (5 um by 5 um) gave 248 MHz at that crossing on the extracted core, and 72 fF (6 um) gave 262 MHz, with no peak above the 10 MHz value at any code and sign-off corner (``ac``, extracted). The narrower PMOS switches of the vga1 load capacitor (15 um instead of 30 um) add about 6 % on the schematic. ``make crossed`` now meets every bandwidth.

Model figures printed twice
---------------------------

The first model testbench run stopped at once because the whole-front-end deck printed zt_db twice with different values. ngspice's ``meas`` prints its result under the vector's own name, here with more digits than the ``echo`` that printed the figure. The measure vectors now have names of their own (zt10, tia_pole), and the reader still fails on a figure printed twice with two values.

Slow sweeps in the model testbench
----------------------------------

The first block runs of the extracted core took over 2 minutes for each DC sweep of 161 points, against 7 s for the same deck outside signoff. signoff's start-up file selects ngspice's HSPICE compatibility (``ngbehavior=hsa``), and under it every point of a DC sweep restarted with gmin stepping. Its results agreed with the plain run to 1e-6 V. The sweeps are now operating points one by one in a ``foreach`` loop with ``alter``, 41 points in about 10 s, and the whole model testbench takes about 2.5 minutes for a corner and code. Only operating points and AC are used, under signoff's own settings.

Notes mixed into the sweep points
---------------------------------

ngspice writes its gmin-stepping notes to stderr without buffering and the printed points to stdout with buffering, so a log that held both had a note in the middle of a point. The model testbench keeps stderr in a file of its own and reads both files for errors.

Planted tail fault left the tail open
-------------------------------------

The first version of the narrow-tail fault changed only the width of OTA 2's tail in the layout. The shorter drain diffusion then ended below the via at 12.2 um, so LVS found the tail net open rather than the narrow device. The fault's patch also moves the drain via and its wire down to 7.04 um, and the patched layout matches the patched schematic in LVS.


Bias collapse on a gain change
------------------------------

A gain change from code 0 to code 3 pulled nbias down by 124 mV at ss_cold and recovered over about 1.5 us, and with 20 uA of DC light the output moved by 32 mV at tt and took 7.8 us to settle to 2 mV. The switched tails were turned on and off at their gates, so 1 um switches charged about 5 pF of tail gate straight from nbias, which also biases the buffer and both OTAs. The switched tails now stay on with their gates on nbias, and drain switches steer their current into the pair's sources at the high setting and into the common bleeder node at the low setting. This also removed the two bleeder sinks. The switches are driven make-before-break from two NAND gates, so that the tail drains never float. The same change now moves nbias by 3.2 mV at ss_cold and the output by 3.6 mV (gain_change, schematic).

Low-gain compensation after the tail steering
---------------------------------------------

The 50 fF capacitor that was switched across the vga1 loads at g1 = 0 put a pole on the zero of the switched tails' drain capacitance at the sources. With the steered tails that capacitance leaves the sources at the low setting, and the compensation alone cut the bandwidth at codes 0 and 1 from about 600 MHz to 387 MHz at tt. Without it codes 0 and 1 peak by at most 0.14 dB (ss_cold, schematic), so the capacitor and its two PMOS switches were removed.

OTA 2 tail headroom with switched degeneration
----------------------------------------------

The first gain tracking ahead of C2 added 52 kohm in series with each source of OTA 2 at g0 = 1, on top of 26 kohm. Its 2.5 uA per side then dropped 0.2 V, and the tail kept only 32 mV above vdsat at ss_cold. The always-in part is now 22 kohm and the switched part 47 kohm, so gm is 20.5 uS at g0 = 0 (gm/Itail 4.1 per volt) and 9.5 uS at g0 = 1, and the tail keeps 62 mV (make op, schematic). The offset loop crosses over at 57 kHz at every code at tt (loops, schematic).

Gain-change step from the return loop's offset
----------------------------------------------

With the tracking ahead of C2, a change of g1 still steps the output by about 3.4 times the offset at the stage-1 input, because stage 1 amplifies that offset by a gain that g1 sets. Over 30 mismatch samples at ss_cold the return OTA's offset, which the return loop leaves between vt and vd, had a sigma of 3.5 mV, and the excursion reached 62 mV (schematic). A mirror of 3 um by 6 um instead of one 0.5 um finger brought the sigma to 3.0 mV, so the pfet_01v8_lvt pair dominated. A pair of 80 um by 1 um gave 1.7 mV but loaded the TIA outputs and peaked the TIA by 1.3 dB at ss_cold. The pair is now 160 um by 1 um behind a 50 kohm filter per side, near 3 MHz, which keeps its capacitance off vt and vd. Its sigma is 1.45 mV on the schematic and 1.2 mV on the extracted core (30 samples at ss_cold), the TIA does not peak, and the return loop keeps 95 deg of phase margin. The filter also keeps the data at the TIA outputs out of the OTA, and the mean output under PRBS7 now moves by at most 0.17 mV from the same sample's offset without data, against 4.4 to 5.5 mV before (data_offset, ss_cold, extracted). What remains of the excursion over mismatch was broken down by turning the mismatch off in one block at a time (a local ``MC_MM_SWITCH=0`` in a scratch copy of its subcircuit, 30 samples at ss_cold, schematic). The 0 to 3 excursion had a sigma of 13.5 mV with every block drawn. It fell to 9.9 mV with vga1 matched, to 12.1 mV with vga2 matched, to 7.5 mV with vga1 and the return loop matched, and did not move with the TIA pair or the offset loop matched. So about 9 mV of it comes from vga1 (its pair, loads, bleeders and tails, which were not separated), about 6 mV from vga2, whose own offsets at its output change with g0, and about 5 mV from the return OTA. Lowering the vga1 share needs larger pair devices or wider resistors on the stage-1 nodes, which would load them where the crossed-corner bandwidth keeps about 8 % of margin (271 MHz against 250 MHz, make crossed on commit b239bc4), and it was not attempted.

Time step at the switch edges
-----------------------------

The gain-change excursion moved by 5 % between runs at 5 ns, 1 ns and 0.2 ns of largest step, against a run at 50 ps, because ngspice's default truncation tolerance steps over the switch drive. The peak lasts under a nanosecond. With ``trtol=0.5`` in the testbench, a 5 ns largest step agrees with the 50 ps run within 0.3 % (ss_cold, schematic), and a run takes about 10 s on the schematic and about 60 s on the extracted core. Runs outside signoff without its start-up file gave a different answer altogether, because the kit's devices need ngspice's HSPICE compatibility (``ngbehavior=hsa``), which signoff sets, so every comparison here was run under signoff's settings.

Holds too short for mismatch
----------------------------

With 8 us between gain changes, one of 30 mismatch samples at ss_cold had not settled by the end of a hold (1.35 mV of drift over the last 1 us), and the figure script refused it. A step of tens of mV needs about four time constants of the 57 kHz offset loop, so the holds are now 12 us.

Gain-line coupling on the drawn core
------------------------------------

The first drawing of the new stages gave glitches of 17 to 28 mV at every gain change on the extracted core (gain_change, tt and all five corners of a whole run), against 3 mV on the schematic. The gain pins swing rail to rail in about 100 ps, and the extracted netlist showed them coupling unequally to the two sides of several differential nodes: g1 1.05 fF to the vga1 sp against 0.36 fF to sn, g1 1.64 fF to von against nothing to vop, and the NAND outputs up to 0.5 fF more to one tail drain than the other. Balancing those to within 0.1 fF changed little. The cause was g0, which ran beside the steering gate of the offset loop and coupled 3.1 fF into it, both on a top-band track next to refg and on a riser beside the gate riser. The gate node sits behind 10 kohm with about 40 fF, so each g0 edge moved it by over 100 mV for half a nanosecond, and the steering pair put that on the stage-1 outputs. A vss track under g0 that drops between the two risers brings the coupling to 0.11 fF, and the excursion at tt to 2.7 mV (extracted).

Supply rejection set by the capacitor corner
--------------------------------------------

The first psrr runs on the schematic gave 15.2 uA/V at 100 MHz at ss_cold and 14.2 to 15.3 uA/V at the other extreme corners, where no wiring differs between the inputs, against 1.9 uA/V at tt. Both TIA inputs sit at the inverter trip point, which follows the supply by 0.55 from DC to 100 MHz (AC on the supply, ss_cold), and the ripple drives the input capacitances. The dummy's MIM moves by about 12 % with the capacitor corner while the photodiode stays at 300 fF, so 36 fF of difference turned the ripple into signal. With an ideal 300 fF in place of the MIM the differential output fell 8.7 times. The fix acts on the ripple at the inputs rather than on the capacitors. The TIA pair is now fed through a 24 ohm poly resistor and held by about 120 pF of gate oxide, which brings the figure to 8.7 uA/V or less at every corner (schematic).

The filter's drop lowered the trip point by 16 mV at ss_cold with a first 38 ohm resistor, and the vga1 steered tails fell to 41 mV over vdsat against their 50 mV aim (op, ss_cold, schematic). The resistor is now 24 ohm, the filter capacitor larger, and the TIA PMOS 70 um instead of 64, which leaves the trip point 5 mV below its former value and the steered tails at 50.7 mV (op, ss_cold, schematic, with the return loop's later sizes).

The kit's model of res_generic_po holds the body alone. Magic's RC extraction, run outside the sign-off flow, puts each end contact at about 10 ohm on a 5 um wide resistor, so the first drawing came to 44 ohm end to end against 24 ohm simulated. The resistor is now 10 um wide, which halves the contacts' share, and its body is still the 24 ohm that every simulation sees. The drawn resistor is therefore about a third higher than simulated, which filters more than simulated and lowers the trip point at ss_cold by about 4 mV more.

Ground bounce through the supply filter
---------------------------------------

With the filter alone, the bounce testbench read 0.54 uA at ss_cold against its 0.3 uA row (schematic). The filter capacitor ties the TIA supply to the core's vss above a few MHz, so both inputs followed the bounce of vss against the board, where the photodiode's cathode and vpd sit, and the capacitor corner turned it into signal as above. Without the filter the inputs follow both rails, which bounce in opposite directions, and part of the movement cancels. A further 120 pF of gate oxide directly between vdd and vss moves the package resonance from near 800 MHz, the second harmonic of the edges, to below 400 MHz. The bounce is now 0.14 uA or less at every corner, and the supply rejection is unchanged (schematic).

An idle copy of the sink on din
-------------------------------

After the return loop's sink grew to 20 um for the light range, psrr at 10 MHz rose from 1.6 to 2.4 uA/V and at 100 MHz from 8.6 to 10.4 uA/V at ff_cold (schematic). The sink's drain adds about 2.3 fF more to iin than before, and din had nothing to match it. An idle copy of the sink on din (gate, source and body on vss) brings the figure back to 8.7 uA/V.

Return loop out of range above 40 uA
------------------------------------

With 60 uA of DC light the output sat 89 mV off at ss_cold and 160 mV off at ss_hot (light_range, schematic), because the sink needed about 1.6 V on its gate (0.6 V across its 10 kohm source resistor, its gate-source voltage and the body effect) where OTA 1 reaches 1.24 V at ss_hot before its output device leaves saturation. Integrator 1 ran out near 40 uA at ss_hot. A lower source resistor alone (5 kohm with a sink twice as wide) met the range, but raised the return crossover from 54 to 94 kHz and the low-frequency corner to 110 kHz at tt. The sink is now an lvt device twice as wide on 6 kohm, and OTA 1 has half its tail current (1 uA) with 60 kohm in each source, which brings the crossover back to 54.5 kHz. The OTA then rested up to 76 mV from the sink's gate, which the return loop leaves as offset at the TIA outputs and a gain change amplifies. A mirror of 8 um by 6 um brings the rest within 35 mV at every corner. The range now ends between 80 and 90 uA at ss_hot and between 90 and 100 uA at ss_cold, the output stays within 1.4 mV of zero at 0 and 60 uA at every corner, power-up is about 2.5 us slower (24.5 us at ss_cold), and the noise at tt rose by 1.3 nA at code 0 (schematic).

Steering gate behind its resistor
---------------------------------

On the first extraction with the supply filter drawn, psrr read 9.4 uA/V at 100 MHz at tt against 3.0 uA/V on the schematic, and 12.7 uA/V at ss_cold against its 12 uA/V row. Referring the ripple to the input stage by stage put the difference in stage 1, and removing the extracted capacitors block by block put it in the offset loop. Both steering gates follow the supply at 100 MHz, refg through its 1.8 pF to vdd and gate through C2 and the 10 kohm gate resistor. The gate track's 34 fF to vss behind that resistor made the gate lag refg by 0.18 rad, and the steering pair turned the difference into current in the stage-1 loads. 1 pF from the gate to vdd makes the gate follow as refg does, which brings psrr at tt to 2.6 uA/V and the worst corner to 8.5 uA/V (ff_cold, extracted). The gate's pole moves to 19 MHz, far above the offset loop's crossover.

Simulation time of the MOS capacitors
-------------------------------------

The two 120 pF MOS capacitors were first drawn as rows of 5 um channels, 120 fingers each, which extraction lists as 240 transistors beside the core's 460 devices. The eye testbench then ran out of its 10 minutes at tt under a loaded machine, and a 30 ns piece of it took 41 s against 26 s without the capacitors. The capacitors are now drawn with 20 um channels in 32 fingers each, the same gate area. The channel then adds about 8 ohm in series by estimate, which the lumped transistor model does not show, against the filter's 24 ohm and the package's 10 ohm characteristic impedance.
