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
