Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. Each finding below names the case that failed, the change made to the plan and, as built, the
testbench or run that covers it. A second review of the plan added the cases R1 to R4, a review of
the Vbias generator's replica added RV1 and RV2, and a review of the landed circuit added R5 to
R12. No limit of the specification was eased for any finding. Figures are from the sign-off run
quoted in the README, with the core extracted from its layout and the other blocks as schematics.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix as built
     - Test or run
   * - DR1
     - serious
     - The kick was budgeted on Q1's current, but the coil stores only I_L = I_Q1 - I_Q2. At sel 0
       with 5 mA of coil current even a lossless 30 fF tank gives 79 mV at the output, and about
       65 mV with the coil and load losses.
     - Q1 carries about 21 mA (two Nx 10 devices at 1:20 from the reference diode), and the kick is
       budgeted as I_L Z0 times the losses, with the tank capacitance taken from the devices.
     - q2_rest prints iq1_ma, iq2_ma and il_ma at each select (row coil_current, 20.7 mA or more).
       ripple at sel 0 at every corner (row peak_with_ripple, 85.6 mV at ss_hot).
   * - DR2
     - serious
     - Fixed-millivolt taps cannot give 5 to 9 mA in a damping Q2, and make the current follow
       exp(m/VT), 2.8 times more at -40 C than at 85 C.
     - The selects are Q2 rest currents, set as currents at matched density (RV2). Q2 is two Nx 4
       devices.
     - q2_rest at every corner and select (rows q2_current_sel0, 9.90 to 10.47 mA, q2_current_sel3,
       5.19 to 5.41 mA, q2_damping, 10.42 ohm or less). pulse at every select (row ringing, 19.09 %
       or less).
   * - DR3
     - serious
     - A receiver whose threshold follows vdd/2 moves 10 mV for a 20 mV vdd step, which shifts the
       edge by 4 ps, and a plain inverter chain adds 4 ps more with the same sign.
     - The first stage is biased from a replica inverter. The chain mixes current-starved stages,
       whose delay rises with vdd, with plain stages, whose delay falls.
     - supply_step at every corner (row supply_step, open at 10.28 ps at ss_cold). `make delay-slope`
       sweeps the receiver's delay against vdd at each corner and records the slope in
       doc/delay_slope.txt (-0.002 to 0.029 ps/mV, row delay_slope).
   * - DR4
     - serious
     - A self-biased first stage walks with the signal's mean after start, so a short supply-step
       run reads about 12 ps with no step at all.
     - The replica bias keeps the receiver's bias independent of the signal. supply_step compares
       each pulse with a twin run of the same deck without the step, over 30 ns after it.
     - supply_step with a 0 mV step (row supply_step_twin, 0 ps at every corner).
   * - DR5
     - moderate
     - A margin computed from VT ln(IC/I) reads a true error scaled by VT/(VT + IC R_E), so a true
       sigma of 14 mV would read 7 mV.
     - vbias_mc measures VBE(Q2) at the design current in the same mismatch sample, from a sweep of
       an offset in series with vtap, where the buffer's current equals the design current.
     - vbias_mc reads a 10 mV source in series with vtap (row vbias_offset_read). With vbias on the
       replica it reads 11.23 to 13.06 mV, the offset times 1 + 1.26 ohm / r_Q2, because Q2's
       extra current lifts vout through the coil. Referred to vout it reads 9.95 to 9.97 mV. The
       row is open.
   * - DR6
     - moderate
     - Switching the select inside one run and measuring within 3 ns leaves about 21 mV of the step
       on vbias, so the ratio reads low.
     - Each select of the select deck starts from its own operating point (alterparam and reset).
     - select at every corner (row select_ratio, 1.288 to 1.352).
   * - DR7
     - moderate
     - If Q1 cuts its current while Q2 is still off, at power-up or at enable, the kick is
       I_Q1 Z0, about 0.6 V, and Q1 sees 1.7 V.
     - The last driver holds Q1 off while hold is high. hold is high while en is low or the vbias
       detector's ok is low.
     - startup at every corner (row vce_startup, 1.449 V at ss_cold).
   * - DR8
     - moderate
     - 100 pF of cap_cmim cannot sit under the coil port, and the return path it implies was in no
       model.
     - About 5 pF sits at the coil's vcc end and the 100 pF bank with its damping rppd lies behind
       it. The tank model carries 10 pH of return path.
     - pulse and ripple at every corner with the return path in spice/tank_coupler.spice (row vce,
       1.446 V or less).
   * - R1
     - serious
     - Nothing detected that vbias is valid, so with vddh ramping slowly Q1 switches from about
       1.3 V of vddh while Q2 stays off until about 2.2 V, and every trigger edge kicks Q1 past
       1.6 V.
     - vbias_gen holds a detector of Vbias - Vcc whose output ok is low by default and while vddh
       is absent. trigger_rx holds hold high, and so Q1 off, until ok rises.
     - startup_slow, vddh ramping last over 300 ns (row vce_startup_slow, 1.454 V at ss_cold).
   * - R2
     - serious
     - With en low Q2's rest current flows from vbias through the coil into vcc, and a regulator
       that only sources lets vcc rise past the collector-emitter limit.
     - The core holds a bleed sink on vcc, on while hold is high, larger than Q2's largest rest
       current.
     - vcc_sink, enable low at sel 0 (row vcc_draw, 17.1 mA or more drawn).
   * - R3
     - moderate
     - A stopped trigger leaves the receiver at its own threshold, where a 20 mV vdd step or noise
       fires a pulse with no trigger edge.
     - The first stage's bias is offset from its threshold so that a stopped trigger parks cut low,
       with Q1 on.
     - idle, whole circuit with the trigger stopped and a 20 mV vdd step (row idle_no_pulse,
       0.005 mV or less across the load).
   * - R4
     - moderate
     - The rows that the specification holds on extracted transistors can pass on the schematic
       core.
     - The core is drawn by layout/nlqsi_core.tcl in batch Magic, passes the kit's DRC and LVS in
       signoff/nlqsi_core.toml, and every bench of signoff/citep.toml simulates its netlist
       extracted with capacitance, with the other blocks as schematics.
     - signoff run signoff/nlqsi_core.toml (drc, lvs, row core_fwhm, 3.69 to 5.12 ps, met). Every row of
       signoff/citep.toml.
   * - RV1
     - serious
     - vbias follows vout through Q2 within about 70 ps, so Q2's current at each cut is the buffer's
       output current, which the buffer sets so that the mean of vbias equals vtap on a sense of
       vcc. The coil's 1.26 ohm moves vout by about -20 mV while Q1 conducts and +10 mV while it
       is off, so the mean of vout - vcc, and with it Q2's rest current, follows the trigger's duty
       and history. q2_train on the netlists before this change read 9.87 mA at rest and 7.09 mA on
       a settled 1 GHz train at tt.
     - The replica Qr (npn13G2 Nx 1) sits in the core with its emitter on vout and its base and
       collector on vrep. The buffer holds vbias at vrep, and vrep carries an eighth of the core's
       vbias decoupling, so both inputs ride vout alike and the buffer averages without rectifying.
     - q2_train, rest against the last two of 20 periods at 1 GHz (row q2_drift, -0.28 to -0.15 %).
   * - RV2
     - serious
     - A PTAT current into the replica and PTAT tap voltages leave Q2's emitter drop (about 28 mV at
       10 mA) matched by nothing, so Q2's rest currents move 18 % or more over the corners and the
       select ratio fails at ss.
     - Each select is a current: ib_gen times an rppd ratio (tap string over RSET, picked by the
       transmission-gate mux) feeds Qr, one eighth of Q2's design current, at Q2's density. Q2
       carries eight times Qr's current whatever the corner, emitter drop and self-heating included.
     - q2_rest at every corner (rows q2_current_sel0 and q2_current_sel3, within 4.7 % of 10 mA and
       2.1 % of 5.3 mA). replica_loop, the loop that sets Qr's current (row replica_phase_margin,
       73.5 degrees or more). select (row select_ratio, 1.288 to 1.352).
   * - R5
     - serious
     - The peak of a 1 GHz train fell by 15 to 27 % over about 20 ns after the operating point while
       the benches read pulses 2 to 11. In the tail-steered core that followed, it rose by 5 % over
       25 ns at tt (136 to 143.6 mV, extracted core, sel 0), because vhi sagged by 65 mV as MON
       drew Q1's base charge from a current-fed stack, and itail was kicked down by 7 mV through the
       sink's gate-drain overlap when the tail's mean voltage fell, and recovered with a time
       constant of about 10 ns.
     - vhi comes from a source follower (MHI) whose gate sits one VGS above a tenth-scale replica of
       the level stack, so it moves by about 10 mV. MTD takes 1.14 mA from a PMOS mirror on vdd,
       which shortens itail's recovery to a few nanoseconds. The pulse, ripple and select benches
       let the train settle for ten periods at a 10 ps step cap and then measure with a 1 ps cap.
     - settled_pulse, settled_ripple and settled_select at every corner and select (pulse 0.10 to 0.70 %, select 0.63 % or less, both met; ripple 0.39 to 1.31 %, open at 1.31 % at ss_hot and sel 1).
   * - R6
     - serious
     - Operating points lost at ss_cold and ff_hot (npn13G2 thermal node), which left single runs of
       several rows without a value. With the extracted core, transients also stopped in the first
       picoseconds (time step too small in Q1) at some corners and selects.
     - Every transient deck takes its own operating point first. The simulator options add 1 Gohm
       from every node to ground and a Newton current tolerance of 1 nA (abstol), the pulse decks,
       q2_rest and vbias_mc a starting guess at the typical rest point, and the tail sink is drawn in
       100 um fingers (58 extracted transistors in place of 145).
     - The sign-off run quoted in the README: every run of every bench gave its figures, at every corner, sel and mismatch sample.
   * - R7
     - serious
     - select_ratio read 1.167 to 1.230 at four corners, and the lowest select's peak with ripple was
       read on a falling train.
     - Each select is a Q2 rest current (10 mA at sel 0, 5.3 mA at sel 3) set through the replica
       Qr, so the span holds at every corner, and every figure is read on a settled train.
     - select (row select_ratio, 1.288 to 1.352, met). ripple at sel 0 (row peak_with_ripple,
       85.6 mV at ss_hot, met).
   * - R8
     - serious
     - A 20 mV vdd step moves every later pulse by the same amount, 0.29 ps/mV at ss_cold over a
       510 ps trigger-to-peak path, while the receiver alone moves 0.03 ps/mV or less.
     - Not fixed. A regulated rail for the last driver (doc/attempts.rst, supply_step, attempt 2)
       left 0.45 ps/mV at ss_hot and lost the operating point at ss_cold, because the core's input
       inverter on the rail no longer tracks cut's swing, and was not merged.
     - supply_step at every corner (rows supply_step, 10.28 ps at ss_cold, and path_slope, -0.494 ps/mV at ss_cold,
       both open in signoff/pending).
   * - R9
     - moderate
     - startup read 103 ns at ss_cold and ff_cold, and vce_startup was 45 mV from its limit at
       ff_cold.
     - The bias nodes of R5 start faster: itail charges from 1.14 mA in place of 480 uA, and vhi
       from a follower.
     - startup at every corner (rows startup, 34.9 to 49.1 ns, met, and vce_startup, 1.449 V at ss_cold, met).
   * - R10
     - moderate
     - A 3-sigma error of Vbias moves Q2's rest current, and no row saw it.
     - Rows with three times vbias_sigma (10.32 mV at tt on the extracted core, so 31 mV) in series
       with vtap: +31 mV for the lowest select's peak with ripple at ff_cold and -31 mV for the
       largest npn13G2 collector-emitter voltage at the highest select at ff_hot.
     - ripple (rows peak_with_ripple_offset, 66.0 mV, open, and vce_offset, 1.296 V, met).
   * - R11
     - serious
     - The first pulse after a start read 81.9 mV at tt and sel 0 against about 110 mV settled,
       because Q1's base sat 44 mV under its running level at rest.
     - Q1's base is driven from the follower-held vhi through MON and cut by the one-shot kick of
       Q3, so it starts each cut from the same level at rest and in a running train. The first
       pulse still differs by the train's own settling (itail, vhi and the HBTs' self-heating),
       most at ss_cold. The restart bench starts the trigger from the operating point and again
       after a 10 ns pause, twelve periods each, and judges the first pulse of each burst against
       the last two.
     - restart at sel 0 and 3 at every corner (rows restart_peak, 5.4 to 11.0 %, open at ss_cold and sel 0, restart_delay,
       1.29 ps or less, met, restart_ringing, 7.8 to 19.8 %, met, and restart_first_peak,
       79.9 mV at ss_hot, open).
   * - R12
     - serious
     - Across the load the run before the fix read 76.0 mV (ss_hot, sel 0) and 20.7 % ringing (ss_cold, sel 3).
     - Q2 5.3 mA at sel 3, larger kick, 40 pF vdr bank.
     - pulse, ripple (rows ringing, peak_with_ripple).

The revised core that answers R5, R7, R9 and R11 (Q1 and Q1d steered from one tail sink, a
one-shot kick of Q3, the replica Qr on vout) and the regulated rail of R8 were reviewed before
they were built, against the specification alone, in two rounds that worked failing cases through
the revised plan. The written record of those cases was kept outside the repository and was lost
before it was copied here, so it is not reproduced. The follower on vhi and the tail reference on
vdd change the inside of the bias mirror only.

Crossed corners
---------------

Each block's shortest bench was run outside CI at crossings of the specification's ranges beyond
the five locked corners (review/crossed.toml): ss transistors at -40 C with bcs passives and HBTs
(ss_cold_bcs), ff transistors at 85 C with the low supplies and wcs passives and HBTs
(ff_hot_low), and the receiver's skewed corners sf and fs at both ends of supply and temperature.
The runs used the netlists of the sign-off run before the tail sink's tie strips were drawn, with
the core extracted, and read the output across the load; they were not run again on the netlists
with the strips. rx_delay was run on the netlists before the widened amplitude
window, which did not change the receiver, and its slope reads -0.059 ps/mV at sf_cold (vdd
1.08 V, -40 C), past the 0.05 ps/mV of row delay_slope. sf_cold is not among the locked corners,
so no row covers it yet, and it stands in signoff/pending and in the README as an open case. The
pulse bench's run of the high-supply crossing at ss_cold_bcs found no operating point. The power
row, which the specification holds at the typical corner only, was not judged at these corners.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 48

   * - Block
     - Bench
     - Corners
     - Result
   * - trigger_rx
     - rx_delay
     - all six
     - delay 372 to 408 ps, slope -0.011 to +0.041 ps/mV, and -0.059 ps/mV at sf_cold (failed)
   * - whole circuit
     - idle
     - all six
     - largest lobe 0.005 mV across the load with the trigger stopped (row 40 mV)
   * - bias_mirror, vbias_gen
     - q2_rest
     - all six
     - Q2 9.98 to 10.21 mA at sel 0 and 5.22 to 5.28 mA at sel 3, coil current 20.4 mA or more,
       Q2's VT/I + R_E 10.4 ohm or less
   * - vbias_buffer
     - buffer_loop
     - all six
     - phase margin 76.0 to 77.8 degrees
   * - vbias_gen
     - replica_loop
     - all six
     - phase margin 75.2 to 78.8 degrees
   * - nlqsi_core
     - pulse at every select
     - all six
     - FWHM 3.92 to 4.57 ps, ringing 19.53 % or less (ff_hot_low, sel 3), peak 104.2 mV or more at
       sel 0, settled within 0.49 %; the high-supply crossing at ss_cold_bcs and sel 3 found no
       operating point (failed)
