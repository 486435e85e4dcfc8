Sizing tool
===========

The sizing tool is the Python package `robgyra`. It reads the sizing target design/vco.toml, sizes the OTA and the tank from gm/ID tables of the kit's devices, checks the result in ngspice, and writes design/sizing.toml, from which the schematic, the layout and the testbench decks are built. It also predicts the oscillation frequency at every corner.

Commands
--------

===================================================  ==================================================================
command                                              what it does
===================================================  ==================================================================
``robgyra gmid``                                     sweeps nfet_01v8 and pfet_01v8 into build/gmid (about 50 s on 2 cores)
``robgyra size design/vco.toml``                     writes design/sizing.toml and build/sizing/report.md (about 50 s on 2 cores)
``robgyra predict --corner C --itune A --code N``    prints the predicted frequency for a corner, a tuning current in A and a trim code
===================================================  ==================================================================

`make vco` runs the first two before it builds the netlists and layouts, and `make sizing` runs the sizing alone. design/sizing.toml is committed. CI sizes the OTA again and fails when the result differs from the committed file, so after a change to design/vco.toml you must run `make sizing` and commit the new sizing file.

gm/ID tables
------------

`robgyra gmid` sweeps one finger of 6 um at the lengths 0.15, 0.25, 0.5, 1 and 2 um over VGS, VDS and VSB, at the processes tt, ss and ff and at 0, 27 and 70 C. Each table holds ID/W, gm/ID, gm/gds, fT and the capacitances Cgg, Cgd and Cdd per um of width, taken at the device's terminals. The tables are keyed by the kit path and a hash of the model files, so a changed kit is swept again and a stale table is refused. At the end of the sweep, one point per table is compared with a direct operating-point run, and the sweep fails if the two differ by more than 2 % in ID/W or 1 % in gm/ID.

The look-up interpolates with cubic splines and refuses a point outside the grid or a length that was not swept. The inversion coefficient uses a specific current taken where gm/ID has fallen to 0.618 of its weak-inversion peak. Note that the kit's nfet leaves weak inversion more gradually than the EKV model, so an inversion coefficient of 0.2 sits at about 80 % of the weak-inversion gm/ID.

Sizing procedure
----------------

The tool sizes the core for the design target in the [budget] table of design/vco.toml: 0.75 mA at 20 MHz at every corner, half the specification's limit, with the trim code that each corner needs. It sizes the OTA once at the first C1 of the target, chooses C1 from that OTA's budget, and sizes the OTA again for the chosen C1.

1. The node capacitances follow the plan. C1 = C2, and C is made of units of C1/c1_units, as many as bring `x` to the swing of `b`, that is Cx = Cb*(Ca + Cb)/Ca with the OTAs, the wiring fraction and the 50 fF load counted on each node. For C1 = C2 without parasitics this is C = 2*C1. The Gm range covers the target frequencies at the bench trim code over the MIM corners (simulated as +13.6 % and -12.7 %), the Gm, parasitic and mismatch spreads and a margin.
2. RE is 2*(input range)/IX, RD sets the diode pair's common source at rd_drop_v, and both lengths come from operating-point runs of the xhigh_po resistor. VREF is IX times RE at tt.
3. Every device is sized from the tables at tt and 27 C: the input pair for gm_in*RE, the tails, mirrors and cascodes at their gm/ID, and the gain-cell output pair at the inversion coefficient gain_inversion_max at the largest IY. The diodes have the output pair's current density at the geometric middle of the IY range, which keeps the two pairs' source heights close and the input range wide. Finger counts are whole multiples that let each reference be a whole finger (a quarter of the fold and IY tail, half of one tail device). The cascode bias is a replica of one cascode finger at the largest IY, with its source cascode_drop_v from its rail.
4. The OTA schematic is netlisted from the candidate sizing, and AC runs give Gm against IY. The IY range is set again from the simulated Gm, and the devices are sized once more.
5. CE, two nfet capacitors from the input sources to vdd, is chosen by AC runs at three widths so that the OTA phase at the top frequency equals ce_lag_deg of the target at tt.
6. The OTA is characterised at every corner with inp driven and inn at vcm, as in the gyrator (Gm at 1, 10, 20 and 30 MHz, excess phase at 10, 20 and 30 MHz, output conductance, input and output capacitance and supply current at eleven IY values), and the MIM and resistor corners are simulated. The supply current leaves out the cascode replica, which belongs to the bias block.
7. R is the largest value from r_min_kohm to r_max_kohm whose 1/R is still at least the rest of the loss at 20 MHz at tt, so that R is the largest and most predictable part of the loss. It is split into a resistor to vdd and one to vss whose divider sets `a` at vcm.
8. C1 is the largest value on the target's grid (c1_min_pf to c1_max_pf) for which the supply at 20 MHz fits the design target at every corner and the OTAs and the load on `a` and `b` stay under parasitic_max of C1. The supply counts the four gyrator OTAs, a1 at the IY1 where the loop gain is one (where the amplitude loop will hold it), the R split, itune, and estimates of the trim DAC's own branch (IY/4), the bias block (bias_block_ua) and the limiter with its kick. The report then replaces the estimates of the DAC and the bias block with their own currents simulated from their netlists at each corner's itune and code, so the budget table of the report is measured for every part but the limiter.
9. a1's IY1 is a fixed multiple of its IX1, the smallest multiple (to 0.001) that gives a Gm1*R of start_margin times the loop model's need at every corner and at both ends of the tuning sweep. Because IX1 is VREF/RX, Gm1 follows 1/R over the resistor corner and Gm1*R holds.

Prediction
----------

`robgyra predict` reads only design/vco.toml and design/sizing.toml. It takes IY = itune*(N0 + code)/ND, interpolates the OTA's characterisation at that IY, and solves the small-signal Colpitts loop for the frequency where its phase is zero. Each OTA is modelled by its Gm with its excess phase as Gm*(1 - s*tau), scaled so that its magnitude is the characterised |Gm| at the frequency (interpolated between 1, 10, 20 and 30 MHz, because the zero of CE raises |Gm| by about 6 % at 30 MHz), its output conductance and its capacitances, and the tank capacitors carry the corner's MIM scale and the wiring fraction of the target. a1 is taken at the IY1 where the loop gain is one, found by a fixed point of four passes between the Gm1 that the loop needs and the IY1 that gives it, because the amplitude loop holds a1 there and a1's capacitances and phase move the frequency.

With ideal elements the loop model gives exactly f0 = Gm/(2*pi*sqrt(C*C1*C2/(C1+C2))) and Gm1*R = C1/C2, and its growth rate agrees with an ngspice transient of the ideal tank (tests/test_loop.py).

Report
------

build/sizing/report.md lists the tank and the amplifier, every device with its current, gm/ID and headroom at tt, and per corner:

- the supply at 20 MHz by part, with the trim code of the corner and the total against the design target,
- Gm1*R needed and designed at both ends of the tuning sweep, with their ratio,
- the growth rate and start-up time from a 50 mV kick at both ends, with a1 at its largest IY1,
- the OTA's excess phase at both ends and the trim gain needed (which must lie between 0.83 and 1.21),
- the parasitic share on `a`, `b` and `x`,
- gm_in*RE and the least headroom of any device with 0.15 V on one input.

Errors
------

Bad input gives a message and exit 1: a missing or garbled target, a key that is missing or not a number, a centre frequency outside the range, a corner that signoff/vco.limits.toml does not name, a missing or stale gm/ID table, a point outside the tables, a frequency that the characterised IY range never reaches, a C1 grid on which no value fits the budget, and a kit that is not installed.
