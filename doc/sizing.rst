Sizing tool
===========

The sizing tool is the Python package `robgyra`. It reads the sizing target design/vco.toml, sizes the OTA and the tank from gm/ID tables of the kit's devices, checks the result in ngspice, and writes design/sizing.toml, from which the schematic, the layout and the testbench decks are built. It also predicts the oscillation frequency at every corner.

Commands
--------

===================================================  ==================================================================
command                                              what it does
===================================================  ==================================================================
``robgyra gmid``                                     sweeps nfet_01v8 and pfet_01v8 into build/gmid (about 50 s on 2 cores)
``robgyra size design/vco.toml``                     writes design/sizing.toml and build/sizing/report.md (about 20 s)
``robgyra predict --corner C --itune A --code N``    prints the predicted frequency for a corner, a tuning current in A and a trim code
===================================================  ==================================================================

`make vco` runs the first two before it builds the netlists and layouts, and `make sizing` runs the sizing alone. design/sizing.toml is committed. CI sizes the OTA again and fails when the result differs from the committed file, so after a change to design/vco.toml you must run `make sizing` and commit the new sizing file.

gm/ID tables
------------

`robgyra gmid` sweeps one finger of 6 um at the lengths 0.15, 0.25, 0.5, 1 and 2 um over VGS, VDS and VSB, at the processes tt, ss and ff and at 0, 27 and 70 C. Each table holds ID/W, gm/ID, gm/gds, fT and the capacitances Cgg, Cgd and Cdd per um of width, taken at the device's terminals. The tables are keyed by the kit path and a hash of the model files, so a changed kit is swept again and a stale table is refused. At the end of the sweep, one point per table is compared with a direct operating-point run, and the sweep fails if the two differ by more than 2 % in ID/W or 1 % in gm/ID.

The look-up interpolates with cubic splines and refuses a point outside the grid or a length that was not swept. The inversion coefficient uses a specific current taken where gm/ID has fallen to 0.618 of its weak-inversion peak. Note that the kit's nfet leaves weak inversion more gradually than the EKV model, so an inversion coefficient of 0.2 sits at about 80 % of the weak-inversion gm/ID.

Sizing procedure
----------------

1. The tank capacitors follow the plan: C1 = C2 from the target and C = 4*C1*C2/(C1+C2). The Gm range covers the target frequencies at the bench trim code over the MIM corners (simulated as +13.6 % and -12.7 %), the Gm, parasitic and mismatch spreads and a margin.
2. RE is 2*(input range)/IX, RD sets the diode pair's common source at rd_drop_v, and both lengths come from operating-point runs of the xhigh_po resistor. VREF is IX times RE at tt.
3. Every device is sized from the tables at tt and 27 C: the input pair for gm_in*RE, the tails and mirrors at their gm/ID, and the gain-cell output pair at the inversion coefficient gain_inversion_max at the largest IY. The diodes have the output pair's current density at the geometric middle of the IY range, which keeps the two pairs' source heights close and the input range wide.
4. The OTA schematic is netlisted from the candidate sizing, and AC runs give Gm against IY. The IY range is set again from the simulated Gm, and the devices are sized once more.
5. CE, two nfet capacitors from the input sources to vdd, is chosen by AC runs at three widths so that the OTA phase at the top frequency equals ce_lag_deg of the target at tt (a small lead, which centres the gyrator's Q over the corners).
6. The OTA is characterised at every corner with inp driven and inn at vcm, as in the gyrator (Gm, excess phase at 10, 20 and 30 MHz, output conductance, input and output capacitance and supply current at nine IY values), and the MIM and resistor corners are simulated. These go into design/sizing.toml for the prediction.

Prediction
----------

`robgyra predict` reads only design/vco.toml and design/sizing.toml. It takes IY = itune*(N0 + code)/ND, interpolates the OTA's characterisation at that IY, and solves the small-signal Colpitts loop for the frequency where its phase is zero. Each OTA is modelled by its Gm with its excess phase as Gm*(1 - s*tau), its output conductance and its capacitances, and the tank capacitors carry the corner's MIM scale and the wiring fraction of the target.

With ideal elements the loop model gives exactly f0 = Gm/(2*pi*sqrt(C*C1*C2/(C1+C2))) and Gm1*R = C1/C2, and its growth rate agrees with an ngspice transient of the ideal tank (tests/test_loop.py).

Report
------

build/sizing/report.md lists the tank, the amplifier bias, every device with its current, gm/ID and headroom at tt, the tuning range of the benches and the nominal itune, and for every corner gm_in*RE, Gm and frequency at both ends of the tuning range, the inductor Q there, the trim gain needed, the start-up time at the lowest bench frequency and the least headroom of any device with 0.15 V on one input. It ends with the supply current budget.

Errors
------

Bad input gives a message and exit 1: a missing or garbled target, a key that is missing or not a number, a centre frequency outside the range, a corner that signoff/vco.limits.toml does not name, a missing or stale gm/ID table, a point outside the tables, a frequency that the characterised IY range never reaches, and a kit that is not installed.
