# CITEP picosecond impulse generator

CITEP is a single-channel picosecond impulse generator, delivered as hard IP on IHP SG13G2 for the
transmitter of an impulse-radio millimetre-wave link. Each falling edge of a sine trigger, up to
1 GHz, produces one pulse of 10 ps FWHM or less and 80 mV or more into 50 ohm at the secondary of an
on-chip coupler. The pulse is made by nonlinear Q-switching impedance (NLQSI), after Chen, Assefzadeh
and Babakhani, "A Nonlinear Q-Switching Impedance Technique for Picosecond Pulse Radiation in
Silicon", IEEE Transactions on Microwave Theory and Techniques, 2016, sections II and III.

An npn13G2 (Q1) pulls a set current through the 40 pH tank coil. On the trigger's falling edge the
discharge device Q3 empties Q1's base, the tank current is cut within a few picoseconds, and the
energy stored in the coil kicks the tank node (vout) upward. A second npn13G2 (Q2), with its emitter
on vout and its base and collector on vbias, conducts at rest and keeps the tank overdamped. It turns
off while vout rises, so one underdamped half-cycle forms, and turns on again as vout falls back,
which kills the ringing. The amplitude select sets Q2's rest current through vbias. A one-emitter
replica of Q2 (Qr) sits beside it in the core, also with its emitter on vout. The Vbias generator
feeds it an eighth of the selected current, made from the reference current and an rppd ratio, and
the buffer holds vbias at the replica's base, so Q2 carries eight times the replica's current at
every corner and whatever the trigger's duty.

```
        vdd 1.2 V                      vcc 1.0 V            vddh 3.3 V
           |                               |                    |
trig -[200R]-+-||-[trigger_rx]--cut----> [nlqsi_core] <--vbias-- [vbias_buffer] <--vrep--+-- [vbias_gen] <--sel1,sel0
en ----------------^  ^--ok-- hold-->    last driver, Q3,    |                            |   replica current,
                      |                  Q1, Q2, Qr, --------|----------------vrep--------+   valid detector (ok)
iref --> [bias_mirror] --vref_q1, vq3--> de-Q networks       +-----------------------------------vbias--^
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
| vdd | supply | 1.2 V +-10 % | trigger receiver and last driver |
| vddh | supply | 3.3 V +-10 % | bias mirror, Vbias generator and buffer |
| vss | ground | | common ground |

With en low the die draws current from vcc (the bleed sink in the core takes more than Q2's rest
current), so a vcc regulator that only sources is sufficient.

## Results

Every figure below comes from one `signoff run signoff/citep.toml` on the schematic netlists
(every block as transistors, estimated wire loads, no layout extracted), at the five corners of the
specification: tt at 27 C, ss with wcs passives and HBTs at low supplies at -40 C and 85 C, and ff
with bcs at high supplies at -40 C and 85 C. Worst is the worst value over corners and selects, and
Where names its corner. Every operating point of that run converged, and the one row that reads
"not measured" has no bench yet. Rows that the specification holds on extracted transistors are met
here on the schematic only, because the core is not drawn yet. The spec check of that run is OPEN
once signoff/pending is read. Its lock check fails, because the locked limits of the drawn core
(signoff/nlqsi_core.limits.toml) are not in this tree, so the verdict is SIGNOFF FAIL.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output pulse FWHM, 1 GHz trigger, extracted core | at most 10 | 10.509 | ps | ss_hot sel=0 | 3.9889 | 10.509 | missed on the schematic |
| Output pulse FWHM, stretch goal, extracted core | at most 6 | 10.509 | ps | ss_hot sel=0 | 3.9889 | 10.509 | missed on the schematic (stretch) |
| Largest excursion after the main lobe, share of peak, extracted core | at most 20 | 14.417 | % | ff_cold sel=0 | 6.4578 | 14.417 | met on the schematic |
| Largest excursion after the main lobe, stretch goal, extracted core | at most 10 | 14.417 | % | ff_cold sel=0 | 6.4578 | 14.417 | missed on the schematic (stretch) |
| Total supply power, highest select, 1 GHz trigger, schematic | at most 65 | 49.161 | mW | tt sel=3 | 49.161 | 49.161 | met on the schematic |
| Smallest output peak into 50 ohm, lowest select, vcc ripple, extracted core | at least 80 | 51.351 | mV | ss_hot sel=0 | 51.351 | 118.52 | missed on the schematic |
| Largest collector-emitter voltage of any npn13G2, vcc ripple, extracted core | at most 1.6 | 1.3491 | V | ss_cold sel=0 | 1.161 | 1.3491 | met on the schematic |
| Peak at the highest select over peak at the lowest select | at least 1.25 | 1.3791 |  | ff_hot | 1.3791 | 1.4956 | met on the schematic |
| Output peak-time shift after a 20 mV step on vdd, extracted core | at most 3 | 9.9739 | ps | ss_cold | 1.2374 | 9.9739 | missed on the schematic |
| Sigma of Vbias - Vcc - VBE(Q2) under mismatch, untrimmed, schematic | at most 10 | 8.4654 | mV | tt, sigma of 30 samples | 8.4654 | 8.4654 | met on the schematic |
| Whole circuit: periods right of 2 with enable low and 8 with enable high, typical corner | at least 10 | 10 |  | tt | 10 | 10 | met on the schematic |
| Whole circuit: periods right of 2 with enable low and 8 with enable high, every corner | at least 10 | 10 |  | tt | 10 | 10 | met on the schematic |
| Vbias buffer loop phase margin with its decoupling and the core as load | at least 55 | 75.716 | deg | ss_cold sel=0 | 75.716 | 78.085 | met on the schematic |
| Time from supplies valid to pulses within 10% of their settled peak | at most 100 | 106.05 | ns | ss_cold | 68.945 | 106.05 | missed on the schematic |
| Largest collector-emitter voltage of any npn13G2 while the supplies ramp, highest select | at most 1.6 | 1.568 | V | ss_cold | 1.1618 | 1.568 | met on the schematic |
| Model peak against the transistors, selects not used in the fit | at most 10 |  | % |  |  |  | not measured |
| Q2 rest current at the lowest select, design 10 mA within 15 % over temperature | at least 8.5, at most 11.5 | 10.268 | mA | ff_cold sel=0 | 9.802 | 10.268 | met on the schematic |
| Q2 rest current at the highest select, design 4.5 mA within 15 % over temperature | at least 3.825, at most 5.175 | 4.4127 | mA | ss_hot sel=3 | 4.4127 | 4.5672 | met on the schematic |
| Q2's VT/I + R_E at its rest current, at most half the tank impedance of 28 ohm | at most 14 | 11.594 | ohm | ss_hot sel=3 | 4.3753 | 11.594 | met on the schematic |
| Coil current at rest, I_Q1 - I_Q2, positive with room for the kick | at least 10 | 16.645 | mA | ss_hot sel=0 | 16.645 | 24.312 | met on the schematic |
| The supply-step deck with a 0 mV step, run against its twin | at most 0.1 | 0 | ps | tt vstep=0 | 0 | 0 | met on the schematic |
| A 10 mV offset in series with vtap, as read by the vbias_mc figure | at least 9.5, at most 10.5 | 12.97 | mV | ff_cold sel=0 | 11.109 | 12.97 | missed on the schematic |
| Q2 current on a settled 1 GHz train against its rest current, lowest select | at least -3, at most 3 | -0.11963 | % | ff_hot sel=0 | -0.11963 | 0.0056394 | met on the schematic |
| Phase margin of the loop that sets the replica current, with the core as load | at least 55 | 73.461 | deg | ff_hot sel=0 | 73.461 | 80.559 | met on the schematic |
| Trigger stopped, 20 mV step on vdd: no lobe reaches the 40 mV that counts as a pulse | at most 40 | 3.3152 | mV | ff_cold | 3.2435 | 3.3152 | met on the schematic |
| Current that the die draws from the vcc supply with enable low, lowest select | at least 1 | 12.154 | mA | ff_hot sel=0 | 12.154 | 14.986 | met on the schematic |
| Largest npn13G2 collector-emitter voltage while vddh ramps last, over 300 ns | at most 1.6 | 1.3599 | V | ss_cold | 1.1747 | 1.3599 | met on the schematic |
| Receiver delay from the trigger's falling zero crossing to cut, change per mV of vdd | at least -0.05, at most 0.05 | 0.028725 | ps/mV | ff_hot | -0.0018 | 0.028725 | met on the schematic |

The whole sign-off took 35 minutes of wall time and 68 CPU minutes on 2 cores. The longest single
simulation is the startup bench (130 ns of the whole circuit from zero supplies), at about 120 CPU
seconds per corner. A vbias_mc run (four DC sweeps of the whole circuit) takes about 13 CPU seconds,
so its 30 mismatch samples take about 400, and a q2_train run (20 ns at 1 GHz) about 20.


## Set-up and use

The project needs ngspice, xschem, Python 3 with NumPy and pytest, the IHP SG13G2 kit under
$PDK_ROOT, and signoff, the project's sign-off command. signoff judges every row of the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

Run the whole circuit at the typical corner and print its figures:

    make setup main

Run the measurement tests and the whole sign-off (what CI runs):

    make setup test

`make layout` draws the core, nlqsi_core, in batch Magic from layout/nlqsi_core.tcl and writes
build/layout/nlqsi_core.gds. Its DRC and LVS, its extraction and the core_pulse bench (the whole
circuit with the extracted core and the other blocks as schematics) run from signoff/nlqsi_core.toml:

    make netlists layout
    signoff run signoff/nlqsi_core.toml --only drc,lvs
    signoff extract signoff/nlqsi_core.toml nlqsi_core
    signoff sim signoff/nlqsi_core.toml core_pulse --corner tt

`make delay-slope` sweeps the trigger-to-cut delay of the receiver against vdd at every corner and
writes the slopes to doc/delay_slope.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| layout/ | the drawn core as a Magic Tcl script |
| spice/ | top level and the lumped tank and coupler, hand-written SPICE |
| bench/ | ngspice testbenches and the package fixture |
| measure/ | pulse measurements (FWHM, ringing, peak, peak time, pulse count, settle time) |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, attempts on open rows, the receiver delay record |
