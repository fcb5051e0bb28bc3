Design failures
===============

Each entry gives a failure met while the design was simulated, its cause and the fix.

Peak read low at the default time step
--------------------------------------

The first pulse runs let ngspice cap the step at 1 ps (the tran step) and read the output peak
8 % low at tt with gear integration, 165 mV against 181 mV from a run capped at 0.05 ps. The
collector swing of Q1 read 50 mV low, which is the unsafe side of the collector-emitter row. The
truncation-error control does not see the fast edges of the last driver and of Q1's base, so a
tighter reltol or chgtol did not help. The fix is trapezoidal integration with the step capped at
0.5 ps in the benches that measure amplitude (pulse, ripple, select). At tt that reads the peak
2 % low and vout 11 mV low against the 0.05 ps run, at a third of the CPU time of gear at the same
error. The long timing benches (supply_step, startup) keep a 2 ps cap, because their figures are
pulse-by-pulse differences or a 10 % settling band.

Operating point lost at ss_cold
-------------------------------

The first whole sign-off lost the operating point of most benches at ss_cold, and of one mismatch
sample at tt. Gmin and source stepping both ended with NaN in every node, and ngspice reported that
the HBT temperature limiting function received NaN. The cause is the self-heating node of the vcc
bleed devices, which carry no current while the block is enabled. Self-heating is turned off on
those two devices (they dissipate nothing in operation, and with en low a cooler bleed sinks less,
which is the safe side of the vcc_draw row). A gmin of 1e-10 S (default 1e-12 S) in the simulator
options also converged one pulse deck on its own and is kept. It adds 0.1 nA at 1 V, far below
the smallest bias current in the design (5 uA).

Starting guess that helps one run and breaks another
----------------------------------------------------

A .nodeset of vout, vbias, Q1's base and vref_q1 converged every mismatch sample of vbias_mc at tt,
where 5 of 30 samples had lost the operating point. The same guess in the pulse and ripple decks
broke the operating point at ss_cold and sel 1 and 2, which converge without it. The guess is kept
in vbias_mc only. Some operating points at ss_cold and ff_hot still fail in the q2_rest, buffer_loop,
vbias_mc, pulse and ripple decks, with the npn13G2 self-heating node returning NaN in the first
Newton steps. This is not fixed yet, and the rows that lose a run stand in signoff/pending.

Pulse amplitude that depends on the trigger's history
-----------------------------------------------------

From the operating point into a 1 GHz trigger (whole circuit, schematic, tt, sel 0, 30 ns) the
peak read 80 mV for the first pulse, 134 mV for the second and 108 mV settled after 20 ns. Three
causes were found in the waveforms. Q1's current was set by its VBE, and Q1 cooled by 13 K once it
conducted only part of each period, so its current at the cut fell from 30 to 23 mA. Q2's current
followed the mean of vout - vcc, which the coil's series resistance moves with Q1's duty. Q3's
base still sat 140 mV below vq3 when each kick arrived, because the kick ended with cut about
500 ps earlier and the base recovered through 600 ohm. The fixes are the steering pair with a
tail sink, the replica referred to the tank node, and a one-shot kick with a 300 ohm recovery.

Shoot-through from vhi into Q3
------------------------------

With the base switch MON widened to 100 um, vhi sagged by 85 mV over 8 ns of pulsing (tt, sel 0).
MON was still on when Q3 fired, because its gate is driven through the AOI and an inverter, and the
cut's fall on Q1's base pulled MON's gate below 0 V through its gate-drain capacitance. Q3 then
pulled tens of mA from vhi for about 50 ps of every period. The AOI's series devices and the off
inverter were widened so that MON turns off as Q3 fires, and MON went back to 60 um.

Slow end of the one-shot at ss_hot
----------------------------------

At ss_hot Q1's base came back up only about 250 ps before the next cut, and Q1d still carried
6 mA of the tail at the cut (sel 0 peak 55 to 62 mV). The AOI's pull-up (two 6 um PMOS in series)
and the NAND's pull-up on cut_late released the kick and MON 350 ps after cut_late fell. Both were
widened, and Q1d carries 0.8 mA or less at the cut at ss_hot.

Cut edge slowed by the series NAND
----------------------------------

Making the kick a NAND of cut and cut_late put two NMOS in series on the critical edge, and the
receiver's cut had to drive 80 um of gate. The kick rose at 18 mV/ps at ss_hot and the peak fell
to 66 mV. The core now buffers cut with two inverters (the receiver sees 4 um / 8 um) and the NAND's
series devices are 48 um and 96 um. The sel 0 peak at ss_hot rose to 87 mV.

Schematic pins that short by position
-------------------------------------

Two devices added to the core at the coordinates of existing ones were joined by their label pins,
because xschem connects pins that share a point. The off inverter's gate came out on hold. Every
device now sits at coordinates of its own, which is checked before a device is added.

Transient operating point lost at ss_cold
-----------------------------------------

The operating point that ngspice computes at the start of a transient failed at ss_cold in most
pulse decks: the first Newton step gives the npn13G2 thermal nodes NaN, and gmin stepping, source
stepping and the transient ramp all fail from there. A separate op command in the same deck
converges through gmin stepping, and the transient then starts from its solution. Every transient
deck now takes its own operating point first.

Wiring on vout of the drawn core
--------------------------------

The first redraw of the core ran a Metal2 bus along the whole collector strips of the Q1 pair,
0.25 um from the emitter band, and the tail on Metal3 to Metal5 over all four emitter bands. Its
extraction gave 18.9 fF of wiring on vout, 9.1 fF of it to the tail. The bus now stands on Metal1
posts about 1 um above the collector strips and covers only the middle 12 um of the pair, and the
tail keeps its Metal5 over Q1d. The extraction of the drawn core (signoff extract, core
configuration) gives 10.8 fF on vout. A bare npn13G2 cell of the kit, extracted alone in Magic,
puts 8.3 fF of that on the collector strips of Q1 and the emitter bands of Q2.

Shorts in the first core redraw
-------------------------------

LVS of the first redraw found base_q1 joined to off, because the Metal2 route from Q3's collector
bar to the switch pair ran through the gate pad of MON. It also found ao_mid, sw_mid and switch_n
joined, because a pmos drain line and a series source line of one driver column shared an x
position. The switch pair now sits at the height of Q3's bar, and each driver column has places of
its own, right of its devices, for a pmos drain and a series source.

Extracted core stalls the transient
-----------------------------------

The core_pulse bench ran on the extracted core at tt, but at ss_cold and ss_hot ngspice stopped
with 'timestep too small' at Q1 in the first femtoseconds of the transient, and at ff_hot 4.78 ns
into the run. The extraction writes each gate finger of the tail sink as a device of its own, and
the sink of 72 devices of 100 um in 10 um fingers came out as 720 devices. In the ss_cold deck the
stall went away with the same sink written as 72, 144 or 360 devices and came back with 720, with
or without the extraction's parasitic capacitors. The sink is now 36 devices of 200 um in 40 um
fingers, which extracts as 180 devices, and the extracted core runs at ss_cold and ss_hot. The
extraction also writes Q2A and Q2B, two npn13G2 of Nx 4, as one device of Nx 8, whatever the
drawing. Both forms ran alike in the schematic deck at ss_cold.

broke the operating point at ss_cold and sel 1 and 2, which converge without it. The guess was
kept in vbias_mc only, and is now removed. The failures it papered over have the two causes below,
and with both removed every run of q2_rest, buffer_loop, replica_loop, ripple and vbias_mc (30
samples) converges with no starting guess.

NaN from the PTAT core at the start of the Newton steps
-------------------------------------------------------

Every npn13G2 with self-heating returns NaN in the first Newton iterations of an operating point
that starts from zero, because the first iterate puts amperes through its forward-biased junction
and the power heats the thermal node by thousands of kelvin, where the model's exponentials
overflow. Even a test of Q1 and Q1d alone at ff_hot does this, and dynamic gmin stepping then
converges. It became a failure in the old Vbias generator, whose PTAT core held eight npn13G2 in a
self-biased loop with a state at zero current: q2_rest at ss_cold and sel 1 lost its first
operating point, and converged with self-heating turned off in those eight devices only. The
generator now takes every bias from ib_gen through MOS mirrors, so no self-biased HBT loop is left,
and the runs that failed converge.

Operating point lost with the buffer opened
-------------------------------------------

q2_rest and vbias_mc read Q2's VBE at a set current from a second operating point with the link
from the buffer to the core opened (1 Gohm) and the current forced into vbias by an ideal source.
After the replica moved onto vout these points failed at ss_hot, ff_cold and ff_hot, at currents
from 25 uA to 10 mA, in some runs and not in others. A linear DC sweep of the forced current from
zero failed at its first step, and an exponential sweep failed at its first point. The same points
with the link closed converge, and turning self-heating off in every npn13G2 did not help, so the
cause is the opened loop, which leaves the buffer at its rail as a comparator. The benches now keep
the whole circuit closed and sweep the offset source in series with the buffer's reference (0.1 mV
steps in q2_rest, 0.5 mV in vbias_mc), reading VBE where the buffer's current equals the set
current.

The first closed-loop vbias_mc swept 40 mV either side of each setting and lost its first point at
ss_cold and ff_cold at sel 3, 40 mV below the setting, where Q2 carries about 1.3 mA. A second
sweep run after the first without a reset lost its first point as well, although the same point
converged as the first analysis of a run. ngspice named Q1 as the device that did not converge
each time, and the cause in the device was not found. vbias_mc now starts every sweep from a reset
at the setting, probes two 1 mV steps for the local slope, and ends the sweep 3 mV past the
crossing that the slope predicts, so no point lies far from one that converged. All 20 runs of
q2_rest and all 40 of vbias_mc (30 samples and 10 corner runs) converge in the sign-off run quoted
in the README.

Offset of the replica current loop at sel 3
-------------------------------------------

The first sizing of the amplifier that sets the replica current read 2.5 mV of input offset at sel
3, where the set drop across RSET is 0.18 V, so the replica current was 1.4 % high. The input pair,
narrow with its body on vss, ran at 0.16 V of drain-source voltage and had a gain of about 4. The
pair was widened into weak inversion, and the second stage was sized at the load's density, which
brings the offset under 0.1 mV at every corner.

Replica current loop with 44 degrees of phase margin
----------------------------------------------------

With a 40 um by 2 um input pair and 8 um by 2 um loads the replica current loop had 39 to 53
degrees of phase margin at 15 to 25 MHz, because the first stage's mirror pole sat near 40 MHz.
The pair moved to 20 um by 1 um, the loads to 4 um by 1 um and the second stage to 100 uA, which
gives 73 to 81 degrees at 15 to 32 MHz over the corners (replica_loop).

Drawn core out of step with its schematic
-----------------------------------------

After the replica Qr and its port vrep joined the core schematic, and RBANK went from eight strips
to two, the layout script still drew neither change. Every bench of the sign-off that simulates the
extracted core stopped before its first run, because the port vrep had no label in the layout, and
LVS would have found RBANK at four times its schematic width. Qr (npn13G2 Nx 1) now sits beside
Q2B on the same row, its emitter joined to Q2B's emitter on Metal2 and its base and collector on
one Metal1 column that carries the vrep label, and RBANK is drawn as two strips. DRC is clean and
LVS matches (`signoff run signoff/nlqsi_core.toml --only drc,lvs`).

Peak that drifts for 25 ns after the trigger starts
---------------------------------------------------

With the extracted core at tt and sel 0, the peak of a 1 GHz train rose from 136 to 143.6 mV
between 4 and 30 ns, and the ripple bench read 1.1 to 2.0 % of drift over its ten measured periods
at every corner. Two bias nodes moved slowly. vhi, fed by a 2 mA current source into its resistor
and diode stack, sagged by 65 mV with a time constant of about 6 ns, because MON draws Q1's base
charge from it every period. itail was kicked down by 7 mV through the 1.7 pF of the sink's
gate-drain overlap when the tail's mean voltage fell from 415 to 295 mV, and MTD at 480 uA brought
it back with a time constant of about 10 ns across the sink's 46 pF of gate. The fix is a
source follower MHI that feeds the stack from vddh with its gate one VGS above a tenth-scale
replica of the stack, which holds vhi within 10 mV, and a tail reference of 1.2 mA from vdd into
MTD, which shortens itail's recovery to a few nanoseconds. The pulse benches now let the train
settle for ten periods before they measure.

Extracted tail sink too costly to simulate
------------------------------------------

The tail sink drawn as 29 devices of five 40 um fingers extracted as 145 transistors, each a full
PSP evaluation, against one instance with m = 29 in the schematic. The benches that simulate the
extracted core ran six to ten times slower than on the schematic (a vbias_mc sample took about
two minutes against 13 s), and one whole sign-off passed 300 CPU minutes. The sink is now drawn
as 29 devices of two 100 um fingers, 58 transistors once extracted, with MTD in the same fingers.

Single-finger sink devices
--------------------------

A first redraw of the sink in single 200 um fingers failed LVS twice. The Via2 row that joins a
multi-finger drain to the Metal3 bus spanned the whole device and, with one finger, landed on the
source contact, so the tail was shorted to vss. With the via moved to a pad beside the drain, LVS
then found sources that reached vss only through the substrate, because the middle of a 200 um
finger lies 100 um from the tap row. Two 100 um fingers per device, with the source contacts at
both ends, pass DRC and LVS.

Sink fingers beyond the tie distance of LU.b
--------------------------------------------

The two 100 um fingers of each tail sink device had their only substrate tie in the row under the
sources, so the upper 80 um of every finger, and of MTD, lay further than the 20 um that the kit's
rule LU.b allows from a tie. signoff's DRC passed the layout because the kit's deck flags an N+Activ
shape only when no tie reaches any part of it. The fix is a tie strip, 0.46 um wide and contacted
along its length to Metal1, up the gap left of the first column and after every second column,
footed on the vss bus through Via1; layout/latchup.py reads LU.b for every part of the N+Activ and
finds no miss. With the strips, core_pulse at tt (signoff sim, extracted core) reads 4.062 ps and
118.79 mV, against 4.063 ps and 118.86 mV without them. The strips lie beside the fingers' outer
diffusions, which are the tail drains, and the core's extraction (pex of signoff run
signoff/nlqsi_core.toml, without and with the strips) puts 106 fF more between the tail and vss
(682 to 788 fF of wiring capacitance). A trial with the drains on the inner diffusions, so that
the strips lie beside sources, took 116 fF of wiring off the tail and cut its drain area from 34 to
19 um2 a column, but the first pulse after a pause at ss_hot and sel 0 fell from 79.9 to 79.1 mV
and restart_peak at ss_cold and sel 0 rose from 11.0 to 11.5 % (signoff sim restart, extracted
core), so the drains stay outside.

Mismatch samples without an operating point
-------------------------------------------

With the extracted core, 2 of 30 vbias_mc samples lost their operating point (the npn13G2 thermal
nodes went to NaN in the first Newton step) and 2 more swept past the design current, so
vbias_sigma had no value. A starting guess at the typical rest point converged every sample but
broke the nominal run at tt. A guess together with 1 Gohm from every node to ground converges the
nominal runs at tt, ss_cold and ff_hot, and the sweep past the estimated crossing now runs 8 mV
instead of 3.

Time step too small at the start of a coarse transient
------------------------------------------------------

`tran 10p 14.6n` on the extracted core stopped at 0.1 ps with a time step too small in an
npn13G2, because the first step follows the print step. `tran 1p 14.6n 0 10p` keeps the 1 ps
first step and caps the step at 10 ps, and a PULSE source with a corner every picosecond from
9.9 ns caps it at 1 ps over the measured periods.

Tail reference without headroom at ss
-------------------------------------

The first tail reference on vdd used a PMOS diode of five 4 um by 2 um units at 20 uA each. At ss
and 1.08 V of vdd that diode needs about 1.08 V of source-gate voltage, so the NMOS that feeds it
ran out of drain voltage and the tail current fell. itail sat 47 mV low at ss_hot and the settled
peak at sel 0 read 73 mV (whole circuit, core extracted). Units of 20 um by 1 um bring the diode's
source-gate voltage near 0.55 V at ss_hot, and the sel 0 peak reads 88 mV there.

Transients that stop in their first picoseconds
-----------------------------------------------

After the sink and the tail reference were redrawn, 4 to 15 of the 20 pulse runs stopped within
the first 0.2 ps with a time step too small in Q1, depending on the simulator options, and one of
them moved from failing to passing or back with each small change of the circuit. The same runs
with the trigger held at 0 V failed the same way, so the cause is the handoff from the operating
point and not the stimulus. A relative tolerance of 2e-4 mended some runs and broke others. A
Newton current tolerance (abstol) of 1 nA in place of 1 pA converged every case tried, at every
corner and select. It is 50 times below the smallest bias current of the design (a 20 uA unit).
The transient's own operating point still failed at ff_cold and sel 1, with the separate op before
it converging, so the pulse decks and q2_rest now carry a starting guess at the typical rest
point.

Power over budget with the revised bias
---------------------------------------

The follower's 200 uA replica and a tail of 34.6 mA put the typical power at the highest select at
65.45 mW, over the 65 mW row. The tail reference went from 60 to 57 units (33 mA of tail), which
reads 63.8 mW, with the sel 0 peak at ss_hot at 88 mV.

Output read against the testbench ground
----------------------------------------

Every pulse bench wrote v(out) against the testbench ground, while the load returns to the die's
vss, which the 0.25 nH ground wire lifts by 10 to 25 mV at each pulse. The amplitude window was
sized on that reading. The sign-off run on that reading gave 88.0 mV at ss_hot and sel 0 and
18.78 % of ringing at worst, and the same netlists read across the load gave 76.0 mV and 20.73 %
(ss_cold, sel 3), both with the core extracted. The benches now write v(out) and v(vss), the
measurements read their difference, and the circuit was resized on that reading
(doc/attempts.rst, ringing and peak_with_ripple).

Driver rail decoupling that rings with the bond wire
----------------------------------------------------

40 pF of cap_cmim straight on vdr raised the lowest select's peak at ss_hot from 75.9 to 84.9 mV,
but with the 1 nH wire it rang after a 20 mV step on vdd, and supply_step at ss_cold went from
10.43 to 15.27 ps. 10 pF straight on vdr beside a 30 pF bank put the rail's resonance near the
trigger rate, so the first pulse after a pause moved 3.9 ps against the settled ones at ss_hot,
past restart_delay. All of the added capacitance now sits behind the 7 ohm de-Q resistor, where
the rail's level in a train matches its rest level. (Runs of the supply_step, ripple and restart
benches on the extracted netlist with the capacitors edited in, and one build with the 10 pF.)

MIM area over the recommended maximum
-------------------------------------

A vdr bank of 100 pF took 18 more cap_cmim units of 58 um, and the DRC of the core's configuration
on that layout reported 210137.5 um2 of MIM, over the 174800 um2 that the kit's rule MIM.gR
recommends for a chip. The bank is held to the eight free slots of the field (40 pF), which leaves
169809 um2 of MIM in the GDS of the CI run quoted in the README, at the core's old outline.

Kick capacitor over the kick via
--------------------------------

A 14 um square CKICK grew down onto the Metal5 of the via stack that brings kick up to its top
plate, so LVS found kick and base_q3 joined (signoff run signoff/nlqsi_core.toml --only drc,lvs). At 12.5 um square the top plate came within 1.64 um
of the stack's TopMetal1 pad, a TM1.b notch. CKICK is now 17 by 11.5 um, wider rather than taller,
and the TopMetal1 strap over the stack is 4.2 um wide, so that it covers the pad.

Q3 bias fed from vdd
--------------------

Feeding vq3 from a PMOS mirror on vdd instead of vddh saved 0.87 mW at tt and sel 3, but Q3
was then biased before vbias had settled, and during start-up at ss_cold Q1 saw 1.54 to 1.60 V of
collector-emitter voltage against 1.45 V (pulse and startup runs on the extracted netlist, edited
so). vq3 stays on vddh.

Operating point of vbias_mc at ff_cold and sel 3
------------------------------------------------

With Q2 at 5.3 mA at the highest select, the first operating point of vbias_mc at ff_cold and
sel 3 sent Q3's thermal node to NaN, and the offset reads of that corner had no value. Gmin and
source stepping, a starting guess for base_q3 and more Newton iterations did not help. A shunt of
100 Mohm from every node in that deck, in place of the simulator options' 1 Gohm, converged every
run and mismatch sample in the CI run quoted in the README, and leaks 30 nA at most.
