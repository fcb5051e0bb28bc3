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
which kills the ringing. The amplitude select sets Q2's rest current through vbias.

```
        vdd 1.2 V                      vcc 1.0 V            vddh 3.3 V
           |                               |                    |
trig -[200R]-+-||-[trigger_rx]--cut----> [nlqsi_core] <--vbias-- [vbias_buffer] <--vtap-- [vbias_gen] <--sel1,sel0
en ----------------^  ^--ok-- hold-->    last driver, Q3,    ^                            replica Qr on vcc sense,
                      |                  Q1, Q2, bleed,      +--------------------------- valid detector (ok)
iref --> [bias_mirror] --vref_q1, vq3--> de-Q networks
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
Where names its corner. A row that reads "not measured" lost at least one run to a failed operating
point, and signoff/pending lists the values of the runs that did converge. Rows that the
specification holds on extracted transistors are met here on the schematic only, because the core is
not drawn yet. The verdict of that run is SIGNOFF OPEN once signoff/pending is read.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output pulse FWHM, 1 GHz trigger, extracted core | at most 10 |  | ps |  |  |  | not measured |
| Output pulse FWHM, stretch goal, extracted core | at most 6 |  | ps |  |  |  | not measured (stretch) |
| Largest excursion after the main lobe, share of peak, extracted core | at most 20 |  | % |  |  |  | not measured |
| Largest excursion after the main lobe, stretch goal, extracted core | at most 10 |  | % |  |  |  | not measured (stretch) |
| Total supply power, highest select, 1 GHz trigger, schematic | at most 65 | 27.572 | mW | tt sel=3 | 27.572 | 27.572 | met on the schematic |
| Smallest output peak into 50 ohm, lowest select, vcc ripple, extracted core | at least 80 | 89.555 | mV | ff_cold sel=0 | 89.555 | 113.03 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2, vcc ripple, extracted core | at most 1.6 |  | V |  |  |  | not measured |
| Peak at the highest select over peak at the lowest select | at least 1.25 | 1.1673 |  | ss_hot | 1.1673 | 1.2838 | missed on the schematic |
| Output peak-time shift after a 20 mV step on vdd, extracted core | at most 3 | 6.1642 | ps | ss_cold | 0.93757 | 6.1642 | missed on the schematic |
| Sigma of Vbias - Vcc - VBE(Q2) under mismatch, untrimmed, schematic | at most 10 | 5.1282 | mV | tt, sigma of 30 samples | 5.1282 | 5.1282 | met on the schematic |
| Whole circuit: periods right of 2 with enable low and 8 with enable high, typical corner | at least 10 | 10 |  | tt | 10 | 10 | met on the schematic |
| Whole circuit: periods right of 2 with enable low and 8 with enable high, every corner | at least 10 | 10 |  | tt | 10 | 10 | met on the schematic |
| Vbias buffer loop phase margin with its decoupling and the core as load | at least 55 |  | deg |  |  |  | not measured |
| Time from supplies valid to pulses within 10% of their settled peak | at most 100 | 103.02 | ns | ss_cold | 78.93 | 103.02 | missed on the schematic |
| Largest collector-emitter voltage of any npn13G2 while the supplies ramp, highest select | at most 1.6 | 1.5548 | V | ff_cold | 1.2087 | 1.5548 | met on the schematic |
| Model peak against the transistors, selects not used in the fit | at most 10 |  | % |  |  |  | not measured |
| Q2 rest current at the lowest select, design 9 mA within 15 % over temperature | at least 7.65, at most 10.35 |  | mA |  |  |  | not measured |
| Q2 rest current at the highest select, design 5 mA within 15 % over temperature | at least 4.25, at most 5.75 |  | mA |  |  |  | not measured |
| Q2's VT/I + R_E at its rest current, at most half the tank impedance of 28 ohm | at most 14 |  | ohm |  |  |  | not measured |
| Coil current at rest, I_Q1 - I_Q2, positive with room for the kick | at least 10 |  | mA |  |  |  | not measured |
| The supply-step deck with a 0 mV step, run against its twin | at most 0.1 | 0 | ps | tt vstep=0 | 0 | 0 | met on the schematic |
| A 10 mV offset in series with vtap, as read by the vbias_mc figure | at least 9.5, at most 10.5 |  | mV |  |  |  | not measured |
| Trigger stopped, 20 mV step on vdd: no lobe reaches the 40 mV that counts as a pulse | at most 40 | 3.1034 | mV | ff_hot | 3.0185 | 3.1034 | met on the schematic |
| Current that the die draws from the vcc supply with enable low, lowest select | at least 1 | 12.798 | mA | ff_cold sel=0 | 12.798 | 18.496 | met on the schematic |
| Largest npn13G2 collector-emitter voltage while vddh ramps last, over 300 ns | at most 1.6 | 1.3296 | V | ff_cold | 1.1905 | 1.3296 | met on the schematic |
| Receiver delay from the trigger's falling zero crossing to cut, change per mV of vdd | at least -0.05, at most 0.05 | 0.028725 | ps/mV | ff_hot | -0.0018 | 0.028725 | met on the schematic |

The whole sign-off took 18 minutes of wall time and 138 CPU minutes on 8 cores. The longest single
simulation is the startup bench (130 ns of the whole circuit from zero supplies), at 235 to 298 CPU
seconds per corner. A supply_step run (two 35 ns transients) takes 161 to 211 CPU seconds, and a
pulse run at a 0.5 ps step about 45 CPU seconds for 4.6 ns.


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
