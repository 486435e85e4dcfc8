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

The four OTAs lie in one row in one orientation, in the order XG4, XG1, XG3, XG2, so that a and b each join two neighbours with buses of equal shape. A dummy at each end of the row holds a copy of the OTA's devices with every terminal on the tap of its well, and LVS drops it. The eight MIM units lie in one row below, mirrored about the drop of x. The cell measures 183.7 um by 74.1 um. The extracted wiring adds about 4 fF to a and b each and about 40 fF (2 % of C) to x.

Testbench gyrator_ac
--------------------

The bench measures the two-port admittances of the gyrator from 5 to 40 MHz at twelve IY values, driving a with b at AC ground and then b with a at AC ground. The node that is not driven reaches AC ground through a large capacitor with no DC path, so that the gyrator's own loop sets its DC level and that of x. The series element between a and b is Z = -1/y21, with L = Im(Z)/omega and Q = Im(Z)/Re(Z). C1 and C2 of the tank (kit MIM capacitors) and the 50 fF load sit at b and a, and for each IY the bench finds the frequency at which L resonates with them. It then takes the IY that tunes 10, 20 and 30 MHz at that corner, and the Q there. The figure q_30mhz is read by the row gyrator_q. A negative Q is printed as it is and fails the row.

Results after extraction
------------------------

These figures come from `signoff run signoff/vco.toml` on the extracted gyrator, on the sizing committed with this text.

=========  =========  =========  =========  ==================  ==============
corner     Q, 10 MHz  Q, 20 MHz  Q, 30 MHz  IY for 30 MHz (uA)  L over C/Gm^2
=========  =========  =========  =========  ==================  ==============
tt         13.0       11.4       11.2       83.1                1.034
ss_cold    8.6        6.3        5.5        89.5                0.963
ss_hot     11.9       9.8        10.1       91.5                0.984
ff_cold    14.6       15.3       16.4       74.9                1.079
ff_hot     24.3       44.4       936        76.6                1.087
=========  =========  =========  =========  ==================  ==============

The row gyrator_q (at least 5) is met at every corner, but with little margin at both edges. At ss_cold the Q is 5.5. At ff_hot the series resistance is only about 8 Ohm, so a little more lag there would make it negative.

On the schematic, tests/test_gyrator.py shows that the tank of the gyrator with C1, C2 and the load and no amplifier decays from a 50 mV kick at every corner, at the IY of 10 and of 30 MHz, and that the swing of x equals that of b within 1 % at the 20 MHz resonance.

The margin of the Q
-------------------

Each degree of excess phase of the OTAs at 30 MHz gives the inductor a series resistance of about -2*phi*omega*L, or about -270 Ohm per degree at 30 MHz, while their output conductance gives about +2*go/Gm^2. Q lies above 5 only while the series resistance lies between 0 and omega*L/5, which is a window of 5.7 degrees of phase whatever go is. The phase of the OTAs at 30 MHz spreads by about 5.4 degrees over the corners after extraction (from -3.5 degrees at ss_cold to +1.9 degrees at ff_hot at the largest IY), because the lead from CE follows RE*CE, a poly resistor against a MIM capacitor that move together by about +30 % at ss and -26 % at ff, and because the diodes' gm falls as kT/q rises. CE is therefore sized for a lead of 1.4 degrees at tt, which puts the two edges of the spread at the two edges of the window.

The output mirrors of the OTA were shortened to 0.25 um to lower their lag. This doubled the OTAs' output conductance, which now costs loop gain. The sizing report shows that with the amplifier at Gm1*R = 2.5 the oscillation needs up to 4.9 (ss_cold at 32 MHz), and that it does not start at the ff corners, where the amplifier's Gm1*R falls with the load R. The amplifier, the limiter and the bias block must give Gm1*R that tracks R and exceeds the need with margin. A cascoded output stage in the OTA, which would cut go without adding lag, is the way to widen the margin of both Q and start-up.
