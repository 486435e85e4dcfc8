Bias block
==========

The bias block is not built yet. This page holds the choice of its reference and the figures of the
first probe of its core, so that the cell can be drawn from them.

Why a bandgap current
---------------------

The OTA's Gm goes as IY/(IX*RE), and IY comes from `itune`, so the frequency goes as 1/(IX*RE).
A VREF taken from a divider of vdd pushes the frequency by about 1/vdd, that is -55 %/V against
the 2 %/V that the block must hold. IX must therefore come from a reference that does not follow
vdd, and RE*IX must stay within 2 % of its design value (0.5001 V) at every corner, because it holds
the OTA's input range. A reference built from MOS threshold voltages moves by several percent over
process, so the block uses the kit's vertical pnp (sky130_fd_pr__pnp_05v5_W3p40L3p40).

The core is a current-mode bandgap. Two pfet sources from one gate line `pg` feed node `a`
(one pnp, and R2 to vss) and node `b` (R1 in series with eight pnp, and R2 to vss). An op-amp
holds `a` and `b` equal, so each branch carries::

    I = VEB/R2 + (kT/q)*ln(8)/R1 = VBG/R2

with VBG = VEB + (R2/R1)*(kT/q)*ln(8). R2 is ten units of RE in series and R1 a 10.0 um piece of
the same xhigh_po resistor, so IX = 4*I gives RE*IX = 0.4*VBG whatever the resistor corner. The
ratio R2/R1 sets the temperature coefficient, and the number of RE units sets RE*IX.

The pnp emitters sit at 0.61 to 0.74 V, too low for an nfet_01v8 input pair with its tail at ss and
70 C, so the op-amp has an nfet_01v8_lvt pair (1.5 um fingers, because the 2 um finger bin of that
model stops ngspice with a negative Pclm). Its pfet mirror load lets `pg` rise close to vdd.

With `en` low a pfet pulls `pg` to vdd and every current stops. The core also has a state with no
pnp current, in which `a` and `b` are equal for any small current. A start-up node, pulled up by
four long pfets in series and pulled down by an nfet whose gate is `a`, turns on a weak nfet from
`pg` to vss until `a` reaches the pnp's VEB. In normal operation the start-up draws about 0.7 uA.

Figures of the probe
--------------------

The probe is the core alone, with 32 output fingers into four copies of the OTA's `ix` reference
diode, in ngspice with the kit's models as the project's decks take them (robgyra.spice headers) at
0, 27 and 70 C for each process. It was run outside the project, on a hand-written netlist of the
core, and is not yet a bench of the project.

=============================  =======  =======  =======
RE*IX (V)                      0 C      27 C     70 C
=============================  =======  =======  =======
tt                             0.4999   0.5014   0.5029
ss, high R and C               0.5015   0.5029   0.5042
ff, low R and C                0.4984   0.4999   0.5015
=============================  =======  =======  =======

RE*IX stays within -0.4 % and +0.8 % of 0.5001 V. The op-amp leaves `a` 1.3 mV above `b`, which the
length of R1 already absorbs. IX changes by 0.76 %/V at ss_cold and 0.64 %/V at ff_hot between
1.71 and 1.89 V, and by 0.62 %/V at tt between 1.8 and 1.89 V (operating points at each supply),
which is inside the 2 %/V row. The tt point at 1.71 V is the false solution named below.

What is still open
------------------

- A DC operating point from scratch at tt and 1.71 V landed on a false solution with IX of 277 uA.
  The transient from `en` does not go there, so the bench must read every figure after a transient
  from `en`, and the start-up must be checked at 1.71 V.
- In a transient, the current of a 0 V source in series with the load jumped by about 8 % between
  time steps while the device currents stayed constant. The bench must read each current as the
  voltage across a known resistor in series, not from such a source.
- The outputs for a1 (IX1/4 and IY1/4), the amplitude reference, the cascode replicas (vcp, vcn),
  the vcm divider with its kick tap, and the `en` inverter are not drawn yet. IY1/IX1 must be a
  whole number of output fingers. With 0.469 uA fingers, a1's `ix` takes 8 fingers and IY1/IX1 =
  4.895 rounds up to 40/8 = 5.0, which the sizing tool must then report as the design value.
