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
ix      input      4*IX, sunk by the four OTAs' ix diodes in parallel
iy      input      4*IY, sunk by the four OTAs' iy diodes in parallel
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

C is made of c_units unit MIM cells (XC1 to XC8 of 11.05 um, 250 fF each, 2 pF in all) with the top plates on x and the bottom plates on vss. C1 and C2 of the tank will be built from the same unit. The sizes come from design/sizing.toml, written by the sizing tool.

Layout
------

The four OTAs lie in one row in one orientation, in the order XG4, XG1, XG3, XG2, so that a and b each join two neighbours with buses of equal shape. A dummy at each end of the row holds a copy of the OTA's devices with every terminal on the tap of its well, and LVS drops it. The eight MIM units lie in one row below, mirrored about the drop of x. The cell measures 221.8 um by 74.1 um. The extracted wiring adds about 4 fF to a and b each and about 40 fF (2 % of C) to x.

Testbench gyrator_ac
--------------------

The bench measures the two-port admittances of the gyrator from 5 to 40 MHz at twelve IY values, driving a with b at AC ground and then b with a at AC ground. The node that is not driven reaches AC ground through a large capacitor with no DC path, so that the gyrator's own loop sets its DC level and that of x. The series element between a and b is Z = -1/y21, with L = Im(Z)/omega and Q = Im(Z)/Re(Z). C1 and C2 of the tank (kit MIM capacitors) and the 50 fF load sit at b and a, and for each IY the bench finds the frequency at which L resonates with them. It then takes the IY that tunes 10, 20 and 30 MHz at that corner, and the Q there. The figure q_30mhz is read by the row gyrator_q. A negative Q is printed as it is and fails the row.

Results after extraction
------------------------

These figures come from `signoff run signoff/vco.toml` on the extracted gyrator, on the sizing committed with this text.

=========  =========  =========  =========  ==================  ==============
corner     Q, 10 MHz  Q, 20 MHz  Q, 30 MHz  IY for 30 MHz (uA)  L over C/Gm^2
=========  =========  =========  =========  ==================  ==============
tt         11.7       9.4        8.6        82.8                1.023
ss_cold    9.1        6.8        5.9        90.1                0.974
ss_hot     12.8       10.9       11.7       92.0                0.994
ff_cold    11.6       9.7        8.6        74.3                1.059
ff_hot     17.1       17.2       18.7       76.1                1.071
=========  =========  =========  =========  ==================  ==============

The row gyrator_q (at least 5) is met at every corner. The least Q is 5.9 at ss_cold, and at ff_hot, the other edge, the series resistance is about 410 Ohm, about 1.5 degrees of phase away from a negative loss.

On the schematic, tests/test_gyrator.py shows that the tank of the gyrator with C1, C2 and the load and no amplifier (a held at vcm at DC by an ideal 1 H inductor) decays from a 50 mV kick at every corner, at the IY of 10 and of 30 MHz, and that the swing of x equals that of b within 3.2 % at the 20 MHz resonance. The decay is slow, 1.1e6 to 8.4e6 /s, which is a tank Q of 8 to 85 and much less loss than the inductor Q of the bench gives. The loop model predicts 3 to 12 times that decay at tt, so its test stands as a listed miss (see the review table).

The margin of the Q
-------------------

Each degree of excess phase of the OTAs at 30 MHz gives the inductor a series resistance of about -2*phi*omega*L, or about -270 Ohm per degree at 30 MHz, while their output conductance gives about +2*go/Gm^2. Q lies above 5 only while the series resistance lies between 0 and omega*L/5, which is a window of 5.7 degrees of phase whatever go is.

With CE as a MIM capacitor across RE, the phase of the OTAs at 30 MHz spread by about 5.4 degrees over the corners after extraction, because the lead followed a poly resistor times a MIM capacitor, which move together by about +30 % at ss and -26 % at ff. A reviewer showed that under mismatch about half the dies at ff and 70 C then had a negative loss. CE is now made of nfet capacitors from the input sources to vdd. RE times IX is fixed by VREF, so the zero follows CE over the gain cell's own gate capacitance, both gate oxide. The spread after extraction fell to 3.5 degrees (from -3.2 degrees at ss_cold to +0.2 degrees at ff_hot at the largest IY), and CE is sized for a lead of 1.5 degrees at tt. The rest of the spread comes from kT/q in the diodes' gm. The gyrator Q under mismatch has not been simulated again since this change.

The output mirrors of the OTA were shortened to 0.25 um to lower their lag. This doubled the OTAs' output conductance, which now costs loop gain. The sizing report shows that with the amplifier at Gm1*R = 2.5 the oscillation needs up to 4.2 (ss_cold at 32 MHz), and that it does not start at the ff corners, where the amplifier's Gm1*R falls with the load R. The amplifier, the limiter and the bias block must give a Gm1*R that tracks R and exceeds the need with margin. A cascoded output stage in the OTA, which would cut go without adding lag, is the way to widen the margin of both Q and start-up.
