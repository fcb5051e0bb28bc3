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

RESULTS_TABLE

## Set-up and use

The project needs ngspice, xschem, Python 3 with NumPy and pytest, the IHP SG13G2 kit under
$PDK_ROOT, and signoff, the project's sign-off command. signoff judges every row of the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

Run the whole circuit at the typical corner and print its figures:

    make setup main

Run the measurement tests and the whole sign-off (what CI runs):

    make setup test

`make delay-slope` sweeps the trigger-to-cut delay of the receiver against vdd at every corner and
writes the slopes to doc/delay_slope.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | top level and the lumped tank and coupler, hand-written SPICE |
| bench/ | ngspice testbenches and the package fixture |
| measure/ | pulse measurements (FWHM, ringing, peak, peak time, pulse count, settle time) |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures |
