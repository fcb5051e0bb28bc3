Attempts on open rows
=====================

Every row of the specification that is not met yet is listed here with each attempt made on it,
the figure that the attempt reached and the run that measured it. The row stays in
signoff/pending until it is met. Figures are from the schematic netlists.

select_ratio
------------

The peak at sel 3 must be at least 1.25 times the peak at sel 0 at every corner.

1. Q2 rest currents of 5 mA (sel 3) and 9 mA (sel 0) from the PTAT tap string, with Q1 at about
   21 mA and Q2 as two Nx 4 devices. A testbench of the core alone with an ideal vbias source, used while
   sizing the core and not kept, reached 1.27 to 1.31 at every corner. The whole circuit reached 1.17 to 1.28 (1.167 at ss_hot) in the select
   bench of the sign-off run. The whole circuit loses ratio because the real buffer and generator
   hold Q2's current through the pulse less stiffly than the ideal source, so Q2 damps the first
   quarter-cycle less at sel 0. The levers left are a larger current span (Q2 at 4 mA at sel 3
   leaves more coil current) and a stiffer vbias at the pulse frequency (the de-Q network on vbias).

supply_step
-----------

A 20 mV step on vdd must move the output peak time by 3 ps or less at every corner.

1. Replica-biased receiver with current-starved and plain stages balanced to 0.03 ps/mV or less
   from the trigger to cut at every corner (`make delay-slope`, doc/delay_slope.txt). The whole
   circuit reached 6.16 ps at ss_cold and 5.11 ps at ss_hot in the supply_step bench of the sign-off run. The receiver was
   balanced into a stand-in load of a 4 um / 8 um inverter, while the core's last driver presents
   about 60 um of gate on cut, which slows cut's edge and moves its slope to -0.15 ps/mV at ss_cold.
   The last driver adds -0.04 to -0.19 ps/mV of its own. The next attempt sizes the core's first
   gate on cut down to the stand-in and rebalances the receiver against the last driver, so that
   the sum from the trigger to Q1's cut is balanced rather than each part.

startup
-------

Pulses must be within 10 % of their settled peak 100 ns after the supplies are valid.

1. All supplies ramp in 10 ns with the trigger running, en strapped to vdd and sel 3. The sign-off
   run gave 78.9 to 99.0 ns at tt and ff_hot, 100.02 ns at ss_hot, 102.9 ns at ff_cold and
   103.0 ns at ss_cold. The vbias loop is the last to settle, because the PTAT core and the
   replica mirror load the generator's start-up and Q2's current overshoots when the buffer's loop
   first closes. The next attempt speeds the generator's PTAT start-up.
