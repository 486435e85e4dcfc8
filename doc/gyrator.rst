Gyrator
=======

The gyrator is the floating active inductor of the oscillator. Four OTAs and the capacitor C on the inner node x make an inductance L = C/Gm^2 between the ports a and b, so the frequency is tuned by the IY of the four OTAs.

Ports
-----

======  =========  ==============================================================
port    direction  description
======  =========  ==============================================================
a       inout      inductor terminal, node a of the tank (C2, amplifier output)
b       inout      inductor terminal, node b of the tank (C1, block output)
vcm     input      reference of the OTAs' second inputs, about 1.0 V
ix      input      IX, a quarter into each OTA's ix reference
iy      input      IY, a quarter into each OTA's iy reference
vcp     input      gate voltage of the OTAs' pfet cascodes, from the bias block
vcn     input      gate voltage of the OTAs' nfet cascodes, from the bias block
vdd     supply     1.8 V
vss     supply     ground and substrate
======  =========  ==============================================================

Circuit
-------

=====  ======  ======  ======
OTA    inp     inn     out
=====  ======  ======  ======
XG1    a       vcm     x
XG2    vcm     b       x
XG3    x       vcm     b
XG4    vcm     x       a
=====  ======  ======  ======

C is made of c_units unit MIM cells (XC1 to XC8 of 8.85 um, 162.5 fF each, 1.30 pF in all at tt) with the top plates on x and the bottom plates on vss. The sizes come from design/sizing.toml, written by the sizing tool.

Layout
------

The four OTAs lie in one row in one orientation, in the order XG4, XG1, XG3, XG2, so that a and b each join two neighbours with buses of equal shape. The OTA (33.85 um by 64.59 um) has its inputs near its left edge and out at its right edge, so these buses are short. A dummy at each end of the row holds a copy of the OTA's devices with every terminal on the tap of its well, and LVS drops it. The shared ports vcm, ix, iy, vcp and vcn run on metal 4 across the row, vcp and vcn at the height of their own OTA columns. The eight MIM units lie in one row below, mirrored about the drop of x, which runs on metal 3 where two OTAs abut, so that it passes under the buses. The cell measures 203.1 um by 76.4 um. The extracted wiring adds 23 fF to a, 22 fF to b and 141 fF (11 % of C) to x. Most of the latter lies in the MIM array, between the top-plate edges and the bottom plates, and on the out wiring of XG1 and XG2. The sizing target carries it as a wiring fraction of 10 % on x, against 3 % on a and b.

Testbench gyrator_ac
--------------------

The bench measures the two-port admittances of one gyrator from 1 to 80 MHz at twelve IY values, driving a with b at AC ground and then b with a at AC ground, so that both columns of Y come from the same devices. The gyrator is a DC short between a and b with the OTAs' offsets in series, so b is held at vcm at DC by a testbench servo that moves the DC level of a (within vcm +- 0.25 V), as the amplifier does in the oscillator. The series element between a and b is Z = -1/y21, with L = Im(Z)/omega and Q = Im(Z)/Re(Z). C1 and C2 of the tank (kit MIM capacitors) and the 50 fF load sit at b and a, and for each IY the bench finds the lowest frequency at which L resonates with them. It then takes the IY that tunes 10, 20 and 30 MHz at that corner, and the Q there. The figure q_30mhz is read by the row gyrator_q. A negative Q is printed as it is and fails the row.

The IY grid spans the IY that the tuning sweep can set at any trim code, with 10 % to spare (11 to 83 uA). The post script refuses a run in which b or x sits more than 100 mV from vcm, because the gyrator's DC loop has then failed. It prints the servo's offset of a as port_offset_mv without judging it.

Results after extraction
------------------------

These figures come from `signoff run signoff/vco.toml` on the extracted gyrator, on the sizing committed with this text. The OTA's phase is from `signoff sim signoff/vco.toml ota_ac --corner NAME` on the extracted OTA, interpolated to the IY for 30 MHz (negative for a lead).

=========  =========  =========  =========  ==================  ===============  ==================
corner     Q, 10 MHz  Q, 20 MHz  Q, 30 MHz  IY for 30 MHz (uA)  L, 30 MHz (uH)   OTA lag, 30 MHz
=========  =========  =========  =========  ==================  ===============  ==================
tt         109.5      13.8       9.58       53.2                77.3             -2.95 deg
ss_cold    19.0       7.1        5.47       57.8                69.2             -5.18 deg
ss_hot     64.5       14.2       12.8       59.4                69.2             -2.24 deg
ff_cold    -109.4     19.9       11.1       47.8                86.6             -2.53 deg
ff_hot     -24.6      -255.0     96.3       49.5                86.5             -0.24 deg
=========  =========  =========  =========  ==================  ===============  ==================

The row gyrator_q (at least 5) is met at every corner at small signal, and the OTA's lead at 30 MHz lies inside the window of 0 to 5.7 degrees at every corner. At large swing the tank's loss turns negative, so the core with a1 at zero IY1 holds a large oscillation after `en` (failing, signoff/pending). The corners fill 4.9 of the 5.7 degrees. ss_cold lies about 0.5 degrees from Q = 5, and ff_hot 0.24 degrees from a negative loss. At the ff corners the loss is negative at 10 MHz (and at 20 MHz at ff_hot), from the lag of the OTAs at small IY. The series resistance there is -100 to -340 Ohm, which adds -0.3 to -1 uS to the tank's loss against 1/R of about 20 uS, so the oscillator does not notice it. The tank of the gyrator alone, without R, grows at ff_hot at the 10 MHz IY (a listed miss of tests/test_gyrator.py).

Under mismatch
--------------

`signoff sim signoff/vco.toml gyrator_ac --samples 10 --corner NAME` on the extracted gyrator gives Q at 30 MHz per sample as below. This run is outside CI, because the row gyrator_q has no mismatch variant.

=========  =======  =====  =====  =======  ========  =====  =====  =====  =====  ======  ======
corner     nominal  1      2      3        4         5      6      7      8      9       10
=========  =======  =====  =====  =======  ========  =====  =====  =====  =====  ======  ======
ss_cold    5.47     10.8   8.44   5.95     refused   6.04   8.31   5.39   4.20   5.87    6.62
ff_hot     96.3     -14.0  -20.4  336.9    refused   -348   -26.3  86.3   18.6   233.0   -101.4
=========  =======  =====  =====  =======  ========  =====  =====  =====  =====  ======  ======

These are listed misses: at ss_cold one sample (Q = 4.20) lies below 5, and at ff_hot five of nine samples have a negative loss at 30 MHz, the strongest at sample 1 (Q = -14.0, about -1.2 kOhm in series, which takes about 19 uS off the tank's loss at 30 MHz, as much as 1/R). Sample 4 is refused at both corners, because x sits 114 to 121 mV from vcm at the grid's lowest IY (11.2 uA): the OTAs' offsets at small IY reach that far. The nominal ff_hot corner lies at the edge of the window, and the mismatch of the OTAs' phase (a few tenths of a degree per OTA) spreads the loss to both sides of zero. The corner spread of the phase, most of it from temperature (the diodes' gm falls as kT/q rises while the zero of CE stays), leaves no room for that mismatch. The gyrator's phase must track temperature before the amplitude loop can rely on the tank's own loss, and this is open (doc/design_review.rst).

On the schematic, tests/test_gyrator.py shows that the tank of the gyrator with C1, C2 and the load and no amplifier (a held at vcm at DC by an ideal 1 H inductor) decays from a kick at every corner at the IY of 10 and of 30 MHz, except at ff_hot at 10 MHz, and that the swing of x equals that of b within 3 % at the 20 MHz resonance. At tt the decay agrees with the loop model within 20 %. It was once 3 to 12 times off, because the test kicked b alone: that also lifted a and b together, which relaxed only through the 1 H, so every OTA sat off its bias for the whole record. The test now kicks with a current pulse from a into b. The model also takes |Gm| at the frequency of interest rather than at 1 MHz, because the zero of CE raises |Gm| by about 6 % at 30 MHz.

The margin of the Q
-------------------

Each degree of excess phase of the OTAs at 30 MHz gives the inductor a series resistance of about -2*phi*omega*L, or about -270 Ohm per degree at 30 MHz, while their output conductance gives about +2*go/Gm^2. Q lies above 5 only while the series resistance lies between 0 and omega*L/5, which is a window of 5.7 degrees of phase whatever go is.

With CE as a MIM capacitor across RE, the phase of the OTAs at 30 MHz spread by about 5.4 degrees over the corners after extraction, because the lead followed a poly resistor times a MIM capacitor. CE is now made of nfet capacitors from the input sources to vdd. RE times IX is fixed by VREF, so the zero follows CE over the gain cell's own gate capacitance, both gate oxide. The rest of the spread comes from kT/q in the diodes' gm. CE is sized for a lead of 3.25 degrees at tt on the schematic (doc/ota.rst), which centres the extracted corners in the window.

The output mirrors of the OTA are 0.25 um long to keep their lag low, and low-voltage cascodes hold their output conductance under 0.3 uS, so the Q rests on the phase alone. The layout keeps the wiring of d1, d2, o1, o2 and nm short, because each of these nodes costs 0.03 to 0.045 degrees of lag per fF at 30 MHz.
