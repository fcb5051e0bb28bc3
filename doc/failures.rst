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
