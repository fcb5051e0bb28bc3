Attempts on open rows
=====================

Every row that is not met yet is listed here with each attempt made on it, the figure that the
attempt reached and the run that measured it, and so is every row that was met after attempts. A
row stays in signoff/pending until it is met. Figures of attempts 1 and 2 are from the schematic
netlists. Later figures are from the sign-off run quoted in the README, which simulates the core
extracted from its layout and the other blocks as schematics.

fwhm
----

The output pulse FWHM must be 10 ps or less with a 1 GHz trigger at every corner and select.

1. Q2 held at its design rest current of 10 mA at sel 0 on every trigger, by the replica on vout.
   The sign-off run quoted in the README gave 10.51 ps at ss_hot and sel 0, 8.73 ps at ss_hot and
   sel 1 and 3.99 to 7.61 ps in the other 18 runs, on the schematic. The pulse bench on the
   netlists before this change, whose Q2 current sank in the train, gave 8.36 ps at ss_hot and
   sel 0. At
   ss_hot the pulse is small (51 mV at sel 0) and slow, and interpolating between sel 1 and sel 0
   puts 10 ps near 9.3 mA of Q2 current. The levers are those of peak_with_ripple below.
2. Met. Q1 became a pair steered against Q1d from a 33 mA tail sink, cut by a one-shot kick of
   Q3, with vhi held by a follower. The FWHM reads 3.97 to 6.49 ps, worst at ss_hot and sel 0.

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

2. A regulated rail (vdr) for the core's last driver: an LDO with an sg13_lv_pmos pass device
   from vdd, a reference of 40 uA into rppd, 200 pF of cap_cmim behind a de-Q resistor and a
   rail_ok detector in the receiver's hold gate. Built at schematic level and run with the
   schematic core, not merged. supply_step read 3.20 ps at tt, 8.87 ps at ss_hot and 2.39 ps at
   ff_cold, with a whole-path slope of -0.129, -0.448 and -0.067 ps/mV. The whole circuit lost its
   operating point at ss_cold with the regulator in place, and the rail sagged by about 23 mV when
   the train started, so settled_pulse read 6.6 % at tt and sel 3. Edge timing at tt showed where
   the slope lies: cut itself moves -0.9 ps for 20 mV, the core's input inverter on the rail,
   whose threshold no longer follows cut's swing, adds -1.3 ps, and the kick path adds -0.7 ps.
   At ss_hot the pass device sits near dropout and the rail moves 0.2 mV per mV of vdd. The next
   attempt moves the core's input inverter back to vdd and rebalances the receiver against it,
   with the rest of the driver on the rail.

startup
-------

Pulses must be within 10 % of their settled peak 100 ns after the supplies are valid.

1. All supplies ramp in 10 ns with the trigger running, en strapped to vdd and sel 3. The sign-off
   run gave 78.9 to 99.0 ns at tt and ff_hot, 100.02 ns at ss_hot, 102.9 ns at ff_cold and
   103.0 ns at ss_cold. The vbias loop is the last to settle, because the PTAT core and the
   replica mirror load the generator's start-up and Q2's current overshoots when the buffer's loop
   first closes. The next attempt speeds the generator's PTAT start-up.
2. The Vbias generator moved to a replica on vout fed with a flat current, and the buffer's and
   detector's biases now charge in a few nanoseconds once ib_gen arrives. The sign-off run quoted
   in the README gave 68.9 ns at ff_hot, 74.0 ns at tt, 86.1 ns at ss_hot, 103.9 ns at ff_cold and
   106.0 ns at ss_cold on the schematic. vbias is valid and the first pulse comes 58 to 72 ns after
   the supplies (68 to 82 ns into the run), but the peak then keeps rising for 30 to 45 ns at
   ss_cold and ff_cold. It follows the bias of the tail sink (itail, on a
   gate of about 14000 um2 charged by 200 uA) and of Q3 (vq3, on 10 pF charged by 80 uA), both fed
   from the bias mirror's PMOS gate, which itself takes about 50 ns to slew. The next attempt
   charges those two nodes faster, in the bias mirror and the core.
3. Met. itail now charges from 1.14 mA out of a PMOS mirror on vdd, vq3 from 400 uA, and vhi from
   a source follower. startup reads 33.9 to 47.1 ns, worst at ss_cold, and vce_startup 1.45 V.

peak_with_ripple
----------------

The output peak at the lowest select must be at least 80 mV with 50 mV peak-to-peak of 100 MHz
ripple on vcc at every corner.

1. Q2 held at its design rest current of 10 mA at sel 0 on every trigger, by the replica on vout.
   The sign-off run quoted in the README gave 63.3 mV at ss_cold and 51.4 mV at ss_hot on the
   schematic, and 92.9 to 118.5 mV at the other corners. Before the replica moved, Q2's current sank
   by 28 % in a settled 1 GHz train at tt (q2_train), which raised the sel 0 peak. The select bench
   on the netlists before this change read 81.5 mV at ss_cold and 61.3 mV at ss_hot at sel 0, on
   the same core. The levers left
   are a lower design current at sel 0, which costs select ratio and damping, and more coil current
   from the tail sink.
2. Met. The tail-steered core with 33 mA of tail and Q2 at 10 mA at sel 0 reads 88.0 mV at ss_hot
   and 118.0 to 157.3 mV at the other corners, on settled trains. With +31 mV (three sigma of
   vbias) in series with vtap, ff_cold reads 96.3 mV.

path_slope
----------

The settled shift of the pulses against vdd must stay within 0.1 ps/mV at every corner, so that
transients keep 1 ps of the 3 ps that a 20 mV step is allowed.

1. The regulated rail of supply_step attempt 2, on the schematic: -0.129 ps/mV at tt, -0.448 at
   ss_hot and -0.067 at ff_cold, and no operating point at ss_cold. Without the rail the sign-off
   run reads -0.514 ps/mV at ss_cold, -0.460 at ss_hot, -0.187 at tt and -0.068 and -0.046 at the
   ff corners.

vbias_sigma
-----------

Vbias - Vcc - VBE(Q2) must have a sigma of 10 mV or less under mismatch, untrimmed.

1. The replica Qr on vout, fed an eighth of the selected current, with the buffer's input pair at
   120 um2 per device. On the schematic core the sigma read 8.47 mV over 30 samples in the sign-off
   run of the replica's landing. With the core extracted a whole sign-off run read 9.77 mV over the
   28 samples that converged (sink in 40 um fingers), and the sign-off run quoted in the README
   reads 10.33 mV (sink in 100 um fingers, vhi on a follower). The margin is taken
   against vcc, so it holds vout - vcc, which moves with the coil current, as well as Q2's bias
   error. The share of each mismatch source has not been split out yet.

settled_ripple
--------------

The ten measured peaks of the ripple bench must drift by 1 % or less once the 100 MHz ripple is
fitted out.

1. vhi on a follower and itail fed 1.14 mA from vdd, so that neither sags for tens of nanoseconds,
   and ten settling periods before the ten measured ones. The sign-off run reads 1.08 % at tt and
   sel 0, 1.04 % at tt and sel 1 and 1.07 % at ss_hot and sel 0, and 0.35 to 0.96 % in the other
   17 runs. Before this change the same bench, reading periods 2 to 11, gave 1.1 to 2.0 % at every
   corner.

restart_peak
------------

The first pulse after the operating point and after a 10 ns pause must lie within 10 % of the
settled peak of the same burst.

1. The settled train of R5, with bursts of twelve periods, long enough to settle. The sign-off run
   reads 10.3 % at ss_cold and sel 0, and 3.3 to 8.4 % elsewhere. Bursts of ten periods read
   9.9 % there, because the reference pulses have not settled yet, so the bursts stay at twelve. The first pulse is the lower one, because
   itail and vhi start from their rest values and the train's own settling, which this row
   measures, is still about 10 % at the cold slow corner.

restart_ringing
---------------

The first pulse after the operating point and after a 10 ns pause must ring by 20 % of its peak or
less.

1. No change has been aimed at this row yet. The sign-off run reads 21.5 % at ff_cold and sel 0
   and 9.5 to 15.8 % elsewhere. The excursion is the undershoot about 240 ps after the peak, when
   MON turns Q1 on again at the end of the one-shot. A 100 MHz trigger at ff_cold read 21.7 % on
   every pulse in a run outside CI, so each pulse that follows a pause as long as a period rings
   like a first pulse.

