Attempts on open rows
=====================

Every row that is not met yet is listed here with each attempt made on it, the figure that the
attempt reached and the run that measured it, and so is every row that was met after attempts. A
row stays in signoff/pending until it is met. Output figures are the voltage across the 50 ohm load
from out to vss. The runs of the earlier designs read the output against the testbench ground, so
their amplitude, width and ringing figures are not quoted here. Their time figures (delays, peak
shifts, settling times) do not depend on the reading. "The baseline run" is a whole run of
signoff/citep.toml, core extracted, on the design before the widened amplitude window, read across
the load. "The CI run" is the sign-off run quoted in the README.

fwhm
----

The output pulse FWHM must be 10 ps or less with a 1 GHz trigger at every corner and select.

1. Q2 held at its design rest current of 10 mA at sel 0 on every trigger, by the replica on vout.
   The pulse was too wide at ss_hot and sel 0, where it is small and slow. The levers were those
   of peak_with_ripple below.
2. Met. Q1 became a pair steered against Q1d from a 33 mA tail sink, cut by a one-shot kick of
   Q3, with vhi held by a follower. The baseline run reads 3.68 to 5.66 ps, worst at ss_hot and
   sel 0, and the CI run 3.68 to 5.12 ps.

ringing
-------

The largest excursion after the main lobe must be 20 % of the peak or less at every corner and
select.

1. Met. The excursion is the undershoot about 4.5 ps after the peak, when the coil's reversed
   current meets Q2, which carries little current once vout is back at vcc. The baseline run
   reads 20.73 % at ss_cold and sel 3, 20.10 % at tt and sel 3, and 20.71 % at sel 3 with slow
   transistors at -40 C and the high supplies. Q2's rest current at the highest select went from
   4.5 to 5.3 mA, and the CI run reads 19.09 % at ss_cold and sel 3, 18.18 % at ss_hot, 16.30 %
   at tt and 15.43 % at the slow cold crossing. A Q2 of Nx 12 at the same current read 20.2 % in
   a pulse run at ss_cold and sel 3 on the extracted netlist with the device edited, so the
   emitter resistance is not the lever.

supply_step
-----------

A 20 mV step on vdd must move the output peak time by 3 ps or less at every corner.

1. Replica-biased receiver with current-starved and plain stages balanced to 0.03 ps/mV or less
   from the trigger to cut at every corner (`make delay-slope`, doc/delay_slope.txt). The whole
   circuit reached 6.16 ps at ss_cold and 5.11 ps at ss_hot in the supply_step bench of the
   sign-off run of that design. The receiver was balanced into a stand-in load of a 4 um / 8 um
   inverter, while the core's last driver presents about 60 um of gate on cut, which slows cut's
   edge and moves its slope to -0.15 ps/mV at ss_cold. The last driver adds -0.04 to -0.19 ps/mV
   of its own. The next attempt sizes the core's first gate on cut down to the stand-in and
   rebalances the receiver against the last driver, so that the sum from the trigger to Q1's cut
   is balanced rather than each part.

2. A regulated rail (vdr) for the core's last driver: an LDO with an sg13_lv_pmos pass device
   from vdd, a reference of 40 uA into rppd, 200 pF of cap_cmim behind a de-Q resistor and a
   rail_ok detector in the receiver's hold gate. Built at schematic level and run with the
   schematic core, not merged. supply_step read 3.20 ps at tt, 8.87 ps at ss_hot and 2.39 ps at
   ff_cold, with a whole-path slope of -0.129, -0.448 and -0.067 ps/mV. The whole circuit lost its
   operating point at ss_cold with the regulator in place, and the rail sagged by about 23 mV when
   the train started. Edge timing at tt showed where the slope lies: cut itself moves -0.9 ps for
   20 mV, the core's input inverter on the rail, whose threshold no longer follows cut's swing,
   adds -1.3 ps, and the kick path adds -0.7 ps. At ss_hot the pass device sits near dropout and
   the rail moves 0.2 mV per mV of vdd. The next attempt moves the core's input inverter back to
   vdd and rebalances the receiver against it, with the rest of the driver on the rail. The
   baseline run reads 10.43 ps at ss_cold, and the CI run 10.28 ps.

startup
-------

Pulses must be within 10 % of their settled peak 100 ns after the supplies are valid.

1. All supplies ramp in 10 ns with the trigger running, en strapped to vdd and sel 3. The sign-off
   run of that design gave 78.9 to 99.0 ns at tt and ff_hot, 100.02 ns at ss_hot, 102.9 ns at
   ff_cold and 103.0 ns at ss_cold. The vbias loop is the last to settle, because the PTAT core
   and the replica mirror load the generator's start-up and Q2's current overshoots when the
   buffer's loop first closes. The next attempt speeds the generator's PTAT start-up.
2. The Vbias generator moved to a replica on vout fed with a flat current, and the buffer's and
   detector's biases now charge in a few nanoseconds once ib_gen arrives. The sign-off run of that
   design gave 68.9 ns at ff_hot, 74.0 ns at tt, 86.1 ns at ss_hot, 103.9 ns at ff_cold and
   106.0 ns at ss_cold on the schematic. The peak kept rising for 30 to 45 ns after the first
   pulse at ss_cold and ff_cold. It follows the bias of the tail sink (itail, on a gate of about
   14000 um2 charged by 200 uA) and of Q3 (vq3, on 10 pF charged by 80 uA), both fed from the bias
   mirror's PMOS gate, which itself takes about 50 ns to slew. The next attempt charges those two
   nodes faster, in the bias mirror and the core.
3. Met. itail charges from a PMOS mirror on vdd, vq3 from 400 uA, and vhi from a source follower.
   The CI run reads 34.9 to 49.1 ns, worst at ss_cold, and vce_startup 1.449 V.

peak_with_ripple
----------------

The output peak at the lowest select must be at least 80 mV with 50 mV peak-to-peak of 100 MHz
ripple on vcc at every corner.

1. Q2 held at its design rest current of 10 mA at sel 0 on every trigger, by the replica on vout.
   The peak missed at both ss corners.
2. The tail-steered core with 33 mA of tail and Q2 at 10 mA at sel 0. The baseline run reads
   76.0 mV at ss_hot, where Q3 empties Q1's base slowly and vdr sags by about 70 mV at each kick.
3. Met. CKICK from 165 to 293 fF, MPB from 72 to 96 um, and the vdr de-Q bank from 10 to 40 pF
   behind 7 ohm. The CI run reads 85.6 mV at ss_hot and 109.1 to 124.6 mV at the other corners.

path_slope
----------

The settled shift of the pulses against vdd must stay within 0.1 ps/mV at every corner, so that
transients keep 1 ps of the 3 ps that a 20 mV step is allowed.

1. The regulated rail of supply_step attempt 2, on the schematic: -0.129 ps/mV at tt, -0.448 at
   ss_hot and -0.067 at ff_cold, and no operating point at ss_cold. Without the rail the baseline
   run reads -0.513 ps/mV at ss_cold, and the CI run -0.494 at ss_cold, -0.446 at ss_hot, -0.183
   at tt and -0.067 and -0.047 at the ff corners.

vbias_sigma
-----------

Vbias - Vcc - VBE(Q2) must have a sigma of 10 mV or less under mismatch, untrimmed.

1. The replica Qr on vout, fed an eighth of the selected current, with the buffer's input pair at
   120 um2 per device. On the schematic core the sigma read 8.47 mV over 30 samples in the sign-off
   run of the replica's landing. With the core extracted a whole sign-off run read 9.77 mV over the
   28 samples that converged (sink in 40 um fingers), the baseline run 10.33 mV and the CI run
   10.32 mV (sink in 100 um fingers, vhi on a follower). The margin is taken against vcc, so it
   holds vout - vcc, which moves with the coil current, as well as Q2's bias error. The share of
   each mismatch source has not been split out yet.

settled_ripple
--------------

The ten measured peaks of the ripple bench must drift by 1 % or less once the 100 MHz ripple is
fitted out.

1. vhi on a follower and itail fed from vdd, so that neither sags for tens of nanoseconds, and ten
   settling periods before the ten measured ones. The baseline run reads 1.23 % at ss_hot and
   sel 0, and the CI run 1.31 % at ss_hot and sel 1, 1.26 % at ss_cold and sel 0, 1.14 % at ss_hot
   and sel 0 and 1.09 % at ss_hot and sel 2, with 0.39 to 0.96 % in the other 16 runs. The peaks still rise over the
   measured periods. In a pulse run at ss_hot and sel 0 on the baseline netlists, itail fell from
   374 to 349 mV at the first pulse and was still rising by 0.2 mV a period 13 ns in. With
   self-heating turned off in Q1 and Q1d, a ripple run at ss_hot and sel 0 on the extracted
   netlist, edited so, still drifted by 1.63 % (1.34 % with self-heating on), so their
   temperature is not the cause.

restart_peak
------------

The first pulse after the operating point and after a 10 ns pause must lie within 10 % of the
settled peak of the same burst.

1. The settled train of R5, with bursts of twelve periods, long enough to settle. The baseline run
   reads 10.47 % at ss_cold and sel 0, and the CI run 10.99 % there and 5.4 to 9.1 % elsewhere.
   The first pulse is the lower one, because itail and vhi start from their rest values and the
   train's own settling, which this row measures, is still about 10 % at the cold slow corner.

restart_ringing
---------------

The first pulse after the operating point and after a 10 ns pause must ring by 20 % of its peak or
less.

1. Met by the change of ringing attempt 1, which was not aimed at this row. The baseline run reads
   21.73 % at ss_cold and sel 3, and the CI run 19.78 % there and 7.8 to 19.7 % elsewhere.

restart_first_peak
------------------

The first pulse after a pause must reach 80 mV at the lowest select.

1. The change of peak_with_ripple attempt 3. The baseline run reads 74.1 mV at ss_hot and sel 0,
   and the CI run 79.9 mV there and 97.7 mV or more at the other corners.

peak_with_ripple_offset
-----------------------

With 31 mV (three times vbias_sigma) in series with vtap, the lowest select's settled peak with
ripple must reach 80 mV at ff_cold.

1. The change of ringing attempt 1 and peak_with_ripple attempt 3. The baseline run reads 73.1 mV,
   and the CI run 66.0 mV. At -40 C the offset carries Q2's current from 10 to about 17 mA, most of
   the coil current, and the tail's trim to 32.5 mA, made for the power budget, takes another
   0.5 mA from the coil. A ripple run of this row on the baseline's extracted netlist, edited to a
   tail of 34.7 mA and a 100 pF vdr bank, read 88.3 mV, but that tail puts the typical power over
   65 mW.
