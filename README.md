# CITEP picosecond impulse generator

CITEP is a single-channel picosecond impulse generator, delivered as hard IP on IHP SG13G2 for the
transmitter of an impulse-radio millimetre-wave link. Each falling edge of a sine trigger, up to
1 GHz, produces one pulse of 10 ps FWHM or less and 80 mV or more into 50 ohm at the secondary of an
on-chip coupler. The pulse is made by nonlinear Q-switching impedance (NLQSI), after Chen, Assefzadeh
and Babakhani, "A Nonlinear Q-Switching Impedance Technique for Picosecond Pulse Radiation in
Silicon", IEEE Transactions on Microwave Theory and Techniques, 2016, sections II and III.

Q1 (two npn13G2 of Nx 8) carries the coil current of the 40 pH tank. Its emitters share a tail with
a dummy pair Q1d, whose collectors go to vcc, and an NMOS sink of about 32.5 mA sets the tail
current, so the coil current does not depend on Q1's base drive. At rest the switch MON holds Q1's
base at vhi, 300 mV above Q1d's base level vmid, and Q1 takes the whole tail. On the trigger's
falling edge the core's last driver turns MON off and kicks the discharge device Q3 through a
capacitor, Q3 empties Q1's base within a few picoseconds, the tail moves to Q1d, and the energy
stored in the coil kicks the tank node (vout) upward. A one-shot ends the kick after about 170 ps
and MON turns Q1 on again. A second npn13G2 (Q2), with its emitter on vout and its base and
collector on vbias, conducts at rest and keeps the tank overdamped. It turns off while vout rises,
so one underdamped half-cycle forms, and turns on again as vout falls back, which kills the ringing.
The amplitude select sets Q2's rest current, from 10 mA at sel 0 to 5.3 mA at sel 3. A one-emitter
replica of Q2 (Qr) sits beside it in the core, also with its emitter on vout. The Vbias generator
feeds Qr an eighth of the selected current, made from the reference current and an rppd ratio, and
the buffer holds vbias at Qr's base, so Q2 carries eight times Qr's current at every corner and
whatever the trigger's duty.

The bias mirror makes the core's levels from the reference current. A source follower from vddh
holds vhi within about 10 mV while MON recharges Q1's base every period, and the tail reference
MTD takes 1.12 mA from a PMOS mirror on vdd, so both nodes settle within a few periods after the
trigger starts.

```
        vdd 1.2 V                      vcc 1.0 V            vddh 3.3 V
           |                               |                    |
trig -[200R]-+-||-[trigger_rx]--cut----> [nlqsi_core] <--vbias-- [vbias_buffer] <--vrep--+-- [vbias_gen] <--sel1,sel0
en ----------------^  ^--ok-- hold-->    last driver, Q3,    |                            |   replica current,
                      |                  Q1, Q1d, Q2, Qr, ---|----------------vrep--------+   valid detector (ok)
iref --> [bias_mirror] --vhi, vmid,----> tail sink, de-Q     +-----------------------------------vbias--^
               |         itail, vq3      networks
               +-- bias currents for the receiver and the generator
                                     vout |
                                      [tank_coupler]  L1 40 pH, L2 37 pH, k 0.45, Q 20, 10 pH return
                                          +--> out (50 ohm load in the testbench)
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| trig | input | 0.8 Vpp sine, 0 V mean | trigger, 200 ohm rppd termination to vss inside, ac coupled |
| en | input | 1.2 V CMOS, static | high enables pulses, low holds Q1 off with the bias running |
| sel1, sel0 | input | 1.2 V CMOS, static | amplitude select, 3 = highest peak, 0 = lowest |
| iref | input | 100 uA sourced into the pin | reference current from vddh |
| out | output | pulse into 50 ohm | hot end of the coupler secondary, the other end on vss |
| vcc | supply | 1.0 V +-5 % | tank supply |
| vdd | supply | 1.2 V +-10 % | trigger receiver, last driver and tail reference |
| vddh | supply | 3.3 V +-10 % | bias mirror, Vbias generator and buffer |
| vss | ground | | common ground |

With en low Q1d keeps drawing the tail current from vcc, more than Q2's rest current, so a vcc
regulator that only sources is sufficient.

## Results

Every figure below comes from the last run of `.ci/run` on a clean clone, whose CPU time is given
below. Every bench of signoff/citep.toml simulates the whole circuit with the core (nlqsi_core)
extracted from its layout with capacitance, and the receiver, the bias mirror, the Vbias generator
and its buffer as schematics, at the five corners of the specification: tt at 27 C, ss with wcs
passives and HBTs at low supplies at -40 C and 85 C, and ff with bcs at high supplies at -40 C and
85 C. One row adds ss transistors at -40 C with the high supplies. signoff prints "met on the
schematic" for every row of that configuration because those four blocks are not drawn. Output
figures are the voltage across the 50 ohm load from out to vss, the die's ground where the coupler
secondary's cold end sits, and pulse figures are read on a settled train, after ten periods at
1 GHz. Worst is the worst value over corners and selects, and Where names its corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output pulse FWHM, 1 GHz trigger, extracted core | at most 10 | 5.1191 | ps | ss_hot sel=0 | 3.6764 | 5.1191 | met |
| Output pulse FWHM, stretch goal, extracted core | at most 6 | 5.1191 | ps | ss_hot sel=0 | 3.6764 | 5.1191 | met (stretch) |
| Largest excursion after the main lobe, share of peak, extracted core | at most 20 | 19.085 | % | ss_cold sel=3 | 6.6127 | 19.085 | met |
| Largest excursion after the main lobe, stretch goal, extracted core | at most 10 | 19.085 | % | ss_cold sel=3 | 6.6127 | 19.085 | missed (stretch) |
| Total supply power, highest select, 1 GHz trigger, schematic | at most 65 | 64.838 | mW | tt sel=3 | 64.838 | 64.838 | met |
| Smallest output peak into 50 ohm, lowest select, vcc ripple, extracted core | at least 80 | 85.591 | mV | ss_hot sel=0 | 85.591 | 124.61 | met |
| Largest collector-emitter voltage of any npn13G2, vcc ripple, extracted core | at most 1.6 | 1.4461 | V | ss_cold sel=3 | 1.2727 | 1.4461 | met |
| Peak at the highest select over peak at the lowest select | at least 1.25 | 1.2876 |  | ss_cold | 1.2876 | 1.3524 | met |
| Output peak-time shift after a 20 mV step on vdd, extracted core | at most 3 | 10.281 | ps | ss_cold | 1.5177 | 10.281 | missed, in signoff/pending |
| Sigma of Vbias - Vcc - VBE(Q2) under mismatch, untrimmed, schematic | at most 10 | 10.32 | mV | tt, extracted core, sigma of 30 samples | 10.32 | 10.32 | missed, in signoff/pending |
| Whole circuit: periods right of 2 with enable low and 8 with enable high, typical corner | at least 10 | 10 |  | tt | 10 | 10 | met |
| Whole circuit: periods right of 2 with enable low and 8 with enable high, every corner | at least 10 | 10 |  | tt | 10 | 10 | met |
| Vbias buffer loop phase margin with its decoupling and the core as load | at least 55 | 75.435 | deg | ss_cold sel=0 | 75.435 | 77.946 | met |
| Time from supplies valid to pulses within 10% of their settled peak | at most 100 | 49.055 | ns | ss_cold | 34.939 | 49.055 | met |
| Largest collector-emitter voltage of any npn13G2 while the supplies ramp, highest select | at most 1.6 | 1.4493 | V | ss_cold | 1.2771 | 1.4493 | met |
| Model peak against the transistors, selects not used in the fit | at most 10 |  | % |  |  |  | not measured, no bench yet |
| Largest excursion after the main lobe, share of peak, slow transistors at -40 C and high supplies, highest select | at most 20 | 15.43 | % | ss_cold sel=3 vcc=1.05 vdd=1.32 vddh=3.63 | 15.43 | 15.43 | met |
| Spread of the three measured peaks of the pulse bench, share of their mean | at most 1 | 0.7016 | % | ss_cold sel=0 | 0.09767 | 0.7016 | met |
| Drift of the ten measured peaks of the ripple bench, the 100 MHz ripple fitted out | at most 1 | 1.314 | % | ss_hot sel=1 | 0.39401 | 1.314 | missed, in signoff/pending |
| Spread of the measured peaks of the select bench, worse select | at most 1 | 0.63161 | % | ss_cold | 0.12455 | 0.63161 | met |
| Smallest settled peak with vcc ripple, lowest select, +31 mV (+3 sigma of vbias) in series with vtap | at least 80 | 66.017 | mV | ff_cold sel=0 vtap_offset=0.031 | 66.017 | 66.017 | missed, in signoff/pending |
| Largest npn13G2 collector-emitter voltage with vcc ripple, highest select, -31 mV (-3 sigma of vbias) in series with vtap | at most 1.6 | 1.2957 | V | ff_hot sel=3 vtap_offset=-0.031 | 1.2957 | 1.2957 | met |
| First pulse after the operating point and after a 10 ns pause, off the settled peak | at most 10 | 10.985 | % | ss_cold sel=0 | 5.4211 | 10.985 | missed, in signoff/pending |
| First pulse after the operating point and after a 10 ns pause, off the settled peak time | at most 3 | 1.2932 | ps | ff_cold sel=3 | 0.31028 | 1.2932 | met |
| Ringing of the first pulse after the operating point and after a 10 ns pause | at most 20 | 19.778 | % | ss_cold sel=3 | 7.832 | 19.778 | met |
| Smallest first pulse after a pause, lowest select | at least 80 | 79.939 | mV | ss_hot sel=0 | 79.939 | 114.22 | missed, in signoff/pending |
| Settled shift of the pulses against vdd after a 20 mV step on vdd, trigger to peak | at least -0.1, at most 0.1 | -0.49401 | ps/mV | ss_cold | -0.49401 | -0.046682 | missed, in signoff/pending |
| Q2 rest current at the lowest select, design 10 mA within 15 % over temperature | at least 8.5, at most 11.5 | 10.47 | mA | ff_cold sel=0 | 9.9042 | 10.47 | met |
| Q2 rest current at the highest select, design 5.3 mA within 15 % over temperature | at least 4.505, at most 6.095 | 5.1888 | mA | ss_hot sel=3 | 5.1888 | 5.4082 | met |
| Q2's VT/I + R_E at its rest current, at most half the tank impedance of 28 ohm | at most 14 | 10.419 | ohm | ss_hot sel=3 | 4.2524 | 10.419 | met |
| Coil current at rest, I_Q1 - I_Q2, positive with room for the kick | at least 10 | 20.741 | mA | ss_hot sel=0 | 20.741 | 29.013 | met |
| The supply-step deck with a 0 mV step, run against its twin | at most 0.1 | 0 | ps | tt vstep=0 | 0 | 0 | met |
| A 10 mV offset in series with vtap, as read by the vbias_mc figure | at least 9.5, at most 10.5 | 13.058 | mV | ff_cold offset_read=1 sel=0 | 11.227 | 13.058 | missed, in signoff/pending |
| A 10 mV offset in series with vtap, as read by the vbias_mc figure with vout in place of vcc | at least 9.5, at most 10.5 | 9.9462 | mV | ss_hot offset_read=1 sel=0 | 9.9462 | 9.9712 | met |
| Q2 current on a settled 1 GHz train against its rest current, lowest select | at least -3, at most 3 | -0.27878 | % | ff_cold sel=0 | -0.27878 | -0.1491 | met |
| Phase margin of the loop that sets the replica current, with the core as load | at least 55 | 73.462 | deg | ff_hot sel=0 | 73.462 | 80.251 | met |
| Trigger stopped, 20 mV step on vdd: no lobe reaches the 40 mV that counts as a pulse | at most 40 | 0.0053189 | mV | ff_hot | 0.0021869 | 0.0053189 | met |
| Current that the die draws from the vcc supply with enable low, lowest select | at least 1 | 17.058 | mA | ss_hot sel=0 | 17.058 | 19.387 | met |
| Largest npn13G2 collector-emitter voltage while vddh ramps last, over 300 ns | at most 1.6 | 1.4536 | V | ss_cold | 1.282 | 1.4536 | met |
| Receiver delay from the trigger's falling zero crossing to cut, change per mV of vdd | at least -0.05, at most 0.05 | 0.030375 | ps/mV | ff_hot | -0.00775 | 0.030375 | met |

The drawn core, on its own configuration (signoff/nlqsi_core.toml), is DRC and LVS clean, is
extracted with capacitance, and meets core_fwhm (FWHM at sel 0 with the drawn core extracted, at
most 10 ps) at 3.69 to 5.12 ps, worst at ss_hot, so that configuration ends SIGNOFF PASS. The core
measures 723 by 419 um (3.03e5 um2 of layout area as signoff reports it), most of it the vcc bank of
30 cap_cmim units and the other capacitor fields. Its MIM area, 169809 um2 in the GDS that the CI run
drew, stays under the 174800 um2 a chip that the kit's rule MIM.gR recommends, which the core's DRC
checks.

The kit's latch-up rule LU.b asks that no part of N+Activ outside NWell lie further than 20 um
from a substrate tie. The kit's KLayout deck flags an N+Activ shape only when no tie reaches any of
it, so signoff's DRC does not read the rule for each part; layout/latchup.py does, growing the
kit's substrate ties through the substrate in 0.25 um steps up to the kit's LU_b value, and the
tests run it on the drawn core. The tail sink's 100 um fingers carry tie strips up the gaps
between its columns, which leaves no part of any finger more than 5.7 um from a tie, and the
reading finds no miss in the GDS that `make layout` draws.

The rows still missed stand in signoff/pending with their figures, and doc/attempts.rst records
each attempt on them. signoff/citep.toml therefore ends SIGNOFF OPEN, which is not a sign-off.

One whole CI run (`time .ci/run` on a clean clone, with an empty HOME, which runs the tests and both
configurations) took 132.5 user CPU minutes and 18.7 minutes of wall time on 8 cores in the last
run, and 132.8 and 123.2 minutes in the two runs before it on the same machine, whose netlists gave
the same figures; all three are within the budget of 150 user CPU minutes. Two earlier runs, on
another machine and on netlists without the tail sink's tie strips, took 164.5 and 180.5 minutes;
the machine and its load move the figure by a quarter or more, so the budget stays open in
signoff/pending. The benches that take the most are ripple, supply_step and startup, whose runs
took 22.9, 21.8 and 16.1 minutes of wall time in all in the last run, each run on one core, and the
longest single run is a startup run of 228 s.

### Trigger rate

The pulse rows hold for a continuous 1 GHz sine. The restart bench starts the trigger from the
operating point and again after a 10 ns pause: the first pulse lies within 1.3 ps of the settled
pulses and rings by 19.8 % or less, but at ss_hot and sel 0 it reaches 79.9 mV across the load,
short of 80 mV (row restart_first_peak, in signoff/pending). A 100 MHz trigger
(bench/slow_trigger.spice, run outside CI on the netlists of the CI run, core extracted) gives 80.8
to 81.3 mV across the load at ss_hot and sel 0, with 5.12 ps FWHM, and rings by 16.2 % at ff_cold
and sel 0. Its pulses move later by about 100 ps at ss_hot and 140 ps at ff_cold over the first 30
ns, while the receiver's coupling settles. Bursts and rates below 1 GHz therefore wait on
restart_first_peak.

## Set-up and use

The project needs ngspice, xschem, Magic, KLayout's Python module (for the kit's npn13G2 PCells),
Python 3 with NumPy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and signoff, the project's
sign-off command. signoff judges every row of the specification, runs the kit's DRC and LVS on the
drawn core, and extracts it. Its last line is the verdict, and only SIGNOFF PASS is signed off.

Run the whole circuit at the typical corner and print its figures:

    make setup main

Run the measurement tests and the whole sign-off of both configurations (what CI runs):

    make setup test

`make layout` draws the core, nlqsi_core, in batch Magic from layout/nlqsi_core.tcl and writes
build/layout/nlqsi_core.gds. Its DRC and LVS, its extraction and the core_pulse bench (the whole
circuit with the extracted core and the other blocks as schematics) run from signoff/nlqsi_core.toml:

    make netlists layout
    signoff run signoff/nlqsi_core.toml --only drc,lvs
    signoff extract signoff/nlqsi_core.toml nlqsi_core
    signoff sim signoff/nlqsi_core.toml core_pulse --corner tt

`make delay-slope` sweeps the trigger-to-cut delay of the receiver against vdd at every corner and
writes the slopes to doc/delay_slope.txt. review/crossed.toml adds crossed corners for runs outside
CI (`signoff sim review/crossed.toml BENCH --corner NAME`). At those corners the receiver's delay
slope reads -0.059 ps/mV at sf_cold, past the 0.05 ps/mV of its row, and the pulse bench loses
its operating point at ss_cold_bcs with the high supplies and sel 3. Both stand in signoff/pending,
and the design review lists every crossed-corner result. `make plot` writes doc/nlqsi_core.png, the picture of the drawn core
below, from the GDS.

Two faults are planted in copies of the project during the sign-off: RSET of the Vbias generator
drawn with its width and length swapped (tests/cases/faults/rset_swapped.patch, caught by the Q2
rest-current row) and a missing Via1 between Q2's bases and the vbias strap in the layout script
(tests/cases/faults/q2_via_missing.patch, caught by LVS). A third, the tail sink drawn without its
tie strips (tests/cases/faults/sink_ties_missing.patch), is planted by the tests in a copy of the
layout script and caught by the LU.b reading.

![Drawn core](doc/nlqsi_core.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| layout/ | the drawn core as a Magic Tcl script, its plot and its LU.b reading |
| spice/ | top level and the lumped tank and coupler, hand-written SPICE |
| bench/ | ngspice testbenches and the package fixture |
| measure/ | pulse measurements (FWHM, ringing, peak, peak time, pulse count, settle time) and the loop-gain breaker |
| tests/ | pytest tests of the measurements and the LU.b reading, with their inputs and the planted faults in tests/cases/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| review/ | the crossed-corner configuration, run outside CI |
| doc/ | design review, design failures, attempts on open rows, the receiver delay record, the layout plot |
