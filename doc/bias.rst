Bias block
==========

The bias block makes, from vdd alone, every current and voltage that the core and the amplitude loop take: IX for the gyrator's four OTAs, IX1 and the largest IY1 for the amplifier a1, the cascode gates vcp and vcn, vcm with the kick tap, the amplitude reference, and a small current for the amplitude loop. The frequency goes as 1/(IX*RE), so IX comes from a bandgap current that does not follow vdd, and RE*IX is a fixed fraction of the bandgap voltage whatever the resistor corner.

Ports
-----

======  =========  ==================================================================================
port    direction  description
======  =========  ==================================================================================
en      input      enable, high for operation; low stops every current but the vcm divider
agc     input      control of a1's IY1 from the amplitude loop; at vdd the full IY1 reaches iy1
ix      output     IX of the gyrator, sourced into the four OTAs' ix diodes (15 uA at tt)
ix1     output     a1's ix current, IX/4 (3.75 uA)
iy1     output     a1's iy current, at most IY1/4 = 5*IX/4 (18.75 uA)
ilim    output     bias current for the amplitude loop, IX/16 (0.94 uA)
vcp     output     gate voltage of the OTAs' pfet cascodes
vcn     output     gate voltage of the OTAs' nfet cascodes
vcm     output     common-mode level, the level that the R split sets on node `a` (1.0 V)
vkick   output     vcm + 50 mV, held on node `b` while en is low
vamp    output     vcm + 125 mV, the peak at `out` that the amplitude loop holds
vdd     supply     1.8 V
vss     supply     ground and substrate
======  =========  ==================================================================================

Why a bandgap current
---------------------

The OTA's Gm goes as IY/(IX*RE), and IY comes from `itune`, so the frequency goes as 1/(IX*RE). A VREF taken from a divider of vdd pushes the frequency by about 1/vdd, that is -55 %/V against the 2 %/V that the block must hold. IX must therefore come from a reference that does not follow vdd, and RE*IX must stay within 2 % of its design value (0.5001 V) at every corner, because it holds the OTA's input range. A reference built from MOS threshold voltages moves by several percent over process, so the block uses the kit's vertical pnp (sky130_fd_pr__pnp_05v5_W3p40L3p40).

Circuit
-------

The core is a current-mode bandgap. Two pfet branches from the gate line `pg` (XMa and XMb, 8 fingers each) feed node `qa` (one pnp XQa, and R2 to vss) and node `qb` (R1 in series with eight pnp XQb1 to XQb8, and R2 to vss). The op-amp holds `qa` and `qb` equal, so each branch carries::

    I = VEB/R2 + (kT/q)*ln(8)/R1 = VBG/R2

with VBG = VEB + (R2/R1)*(kT/q)*ln(8). R2 is ten RE units in series (XR2a0 to XR2a9, XR2b0 to XR2b9), and R1 a 10.35 um piece of the same xhigh_po resistor, so IX = 4*I gives RE*IX = 0.4*VBG whatever the resistor corner. The ratio R2/R1 sets the temperature coefficient, and the number of RE units sets RE*IX.

The op-amp has an nfet_01v8_lvt input pair (XMi1 on `qb`, XMi2 on `qa`, W = 12 um, L = 2 um in two fingers, for a small offset), because the pnp emitters sit at 0.61 to 0.74 V, too low for an nfet_01v8 pair with its tail at ss and 70 C. Its pfet mirror load (XMl1, XMl2) drives `pg`. The tail XMtail (4 fingers) mirrors the diode XMnt, which two pfet fingers from `pg` (XMtb) feed, so the op-amp's current follows the core's.

Every pfet finger on `pg` is W = 1 um and L = 2 um and carries IX/32. The outputs take 32 fingers for `ix`, 8 for `ix1`, 40 for the iy1 leg and 2 for `ilim`. IY1/IX1 becomes 40/8 = 5.0, the sizing's 4.895 rounded up to a whole finger, and the sizing file reports 5.0 as the design value. The kit's pfet_01v8 model has no valid bin at L = 2 um for a total width of 4 to 7 um (ngspice stops on a negative Pclm), so a device of 4 to 7 fingers is drawn as two devices (XMcn and XMcnb).

The iy1 leg reaches `iy1` through XMsy, a pfet with its gate on vcp, which holds the leg's drain 0.4 V below vdd. XMagc shares its source and steers the current to vss as `agc` falls below vcp. With `agc` at vdd the full IY1 reaches a1, and with `agc` at vss about 2 to 7 % is left. The amplitude loop drives `agc` and starts from vdd.

The cascode gates come from replicas at the current density of one OTA cascode finger. For vcn, five pfet fingers feed a narrow nfet diode XMrn (W = 0.44 um, L = 0.5 um) whose source sits on five RE units. For vcp, an nfet XMcp mirrored from the op-amp's tail diode sinks two fingers' current from a narrow pfet diode XMrp (W = 0.84 um) whose source hangs from vdd on fifteen RE units. The drop across the RE units carries the bandgap current, so it is the same at every resistor corner. Five RE units under vcn and fifteen above vcp leave 0.37 to 0.40 V on the OTA's mirror devices after the body effect and the narrow devices' threshold (the testbench measures it with one full OTA cascode finger), against the 0.4 V that the OTA is sized for.

vcm comes from a divider that is always on: 12 copies of the R split's top unit (33.1 um) above 12 copies of its bottom unit (41.37 um), so its ratio is the R split's at every corner. It draws 0.64 uA, and an nfet capacitor XMcm (4 fingers of 10 um by 6 um) holds it. The lowest top copy is split 0.75 to 0.25 for `vkick` (vcm + 50 mV), and the next one 0.875 to 0.125 for `vamp` (vcm + 125 mV).

With `en` low, XMoff pulls `pg` to vdd and every current stops but the divider's. The inverter XMinvp and XMinvn makes `enb`. The core also has a state with no pnp current, in which `qa` and `qb` are equal for any small current. The start-up node `s`, pulled up by four long pfets in series (XMsu1 to XMsu4, on `enb`) and pulled down by XMsd (gate on `qa`), turns on the weak nfet XMst from `pg` to vss until `qa` carries current. With `en` low, XMsoff holds `s` at vss.

A hand calculation at tt checks the core. A transient of the xschem netlist at tt (robgyra.bias.supply_body with `agc` high, read at 1.0 us) gives VEB = 0.6930 V at `qa`, 54.38 mV across R1 (`qb` - `eb`), and RE = 33.34 kOhm and R1 = 32.64 kOhm for the same pieces at 0.5001 V. Then I = 0.6930/333.4k + 0.05438/32.64k = 2.079 + 1.666 = 3.745 uA, and IX = 4*I = 14.98 uA against 14.97 uA simulated. With the ideal (kT/q)*ln(8) = 53.78 mV, RE*IX = 0.4*0.6930 + 4*0.05378*33.34/32.64 = 0.4969 V, 0.6 % below the design value, where the simulation gives 0.4990 V.

Sizes
-----

The designer's choices are set in the [bias] table of design/vco.toml: the mirror finger, the core and ix finger counts, the pnp ratio, the number of RE units in R2, the R1 length, the op-amp's bias fingers, the replicas' finger counts and drop units, the divider copies and the two tap heights. The sizing tool (robgyra.bias.section) adds what follows from the sized core: a1's finger counts from IY1/IX1, the replica and steering widths from the OTA's cascode finger density, the RE length and the divider's unit lengths from the R split, and the split pieces of the two tap copies. It writes them to the [bias] table of design/sizing.toml, from which the schematic, the layout and the testbench are built. The small devices of the op-amp, start-up and inverter are fixed in robgyra/bias.py.

Testbench bias_tran
-------------------

The testbench loads every current output with the devices that take it in the core: four ix diodes of the OTA (XMxr, nfet W = 3.01 um, L = 1 um) on `ix`, one on `ix1` and `ilim`, and a1's iy diode (W = 13.16 um, L = 1 um) on `iy1`, each behind 1 kOhm, across which the currents are read. The supply current is read across 10 Ohm in series with vdd, because the current of a voltage source in an ngspice transient jumps by several percent between time steps. One full OTA cascode finger stands on each of vcn and vcp at its design current, from a supply of its own, and its source voltage is the drop that the OTA's mirror device gets. A copy of the R split gives the level of node `a`, and one RE unit at 0.5001 V gives RE*IX as the ratio of the two currents.

The transient starts with `en` low, raises it at 0.1 us, reads the nominal figures at 1.0 us, steps vdd 5 % up and 5 % down (read at 1.6 and 2.2 us), and drops `agc` at 2.5 us. A second copy of the block in the same deck starts from `en` at 95 % of vdd, because a DC operating point from scratch at 1.71 V can land on a false state with IX of 277 uA. The post script (robgyra/bias.py) prints:

====================  ===================================================================================
figure                meaning
====================  ===================================================================================
re_ix_error_pct       abs(IX/I(RE at 0.5001 V) - 1), which is RE*IX against its design value, in percent
ix_error_pct          abs(IX/15 uA - 1), in percent
ix1_error_pct         abs(4*IX1/IX - 1), in percent
iy1_error_pct         abs(4*IY1/(5*IX) - 1), in percent
vcm_error_mv          abs(vcm - level of the R split)
kick_mv               vkick - vcm
amplitude_ref_mv      vamp - vcm
drop_min_v            the lesser drop of the two cascode check fingers
drop_max_v            the greater drop of the two
settle_us             time from en to IX within 1 % of its value at 1.0 us, the later of the two blocks
pushing_pct_per_v     abs(IX(+5 %) - IX(-5 %))/IX over the 10 % supply step, in percent per volt
own_ua                supply current less IX, IX1 and IY1 delivered, with agc low
off_ua                supply current with en low
agc_pct               iy1 current with agc low, in percent of its value with agc high
ix_ua, idd_ua         IX and the whole supply current at 1.0 us, printed for the record
====================  ===================================================================================

Limits
------

=========================  ================  ===================================================================================
row                        limit             reason
=========================  ================  ===================================================================================
bias_re_ix                 at most 2 %       RE*IX holds the OTA's input range, and the frequency goes as 1/(IX*RE).
bias_ix                    at most 20 %      IX follows 1/RE, which moves 15 % over the resistor corners. 20 % leaves room for VBG.
bias_ix1                   at most 3 %       a1 is sized with twice the loop gain it needs, and the amplitude loop sets IY1 in operation.
bias_iy1                   at most 3 %       As bias_ix1.
bias_vcm                   at most 20 mV     vcm must sit where the R split holds node `a`, or a1's output leaves its range.
bias_kick                  40 to 60 mV       The start-up row assumes a 50 mV kick.
bias_amplitude_ref         115 to 135 mV     The amplitude at `out` must lie within 0.2 to 0.3 Vpp.
bias_cascode_drop_min      at least 0.3 V    The OTA's output mirror devices must stay in saturation.
bias_cascode_drop_max      at most 0.55 V    The cascodes must keep their own headroom at the OTA's output swing.
bias_settle                at most 0.5 us    The start-up budget takes 0.5 us for the bias.
bias_pushing               at most 2 %/V     The frequency moves as 1/IX, so this is the frequency pushing through the bias.
bias_own_current           at most 60 uA     The share of the bias block in the 0.75 mA design budget. The currents delivered are counted with the OTAs, whose characterization includes their reference diodes.
bias_off_current           at most 1 uA      With `en` low the block must draw under 1 uA.
bias_agc_range             at most 10 %      a1 starts at up to 10 times its need, so the loop must be able to take IY1 down that far.
=========================  ================  ===================================================================================

The pushing row is held at every corner, not at tt alone.

Layout
------

The cell (70.2 um by 141.6 um) is built by layout/bias.py from unit fingers of Magic's generators and the kit's pnp cell, placed and wired with klayout.db. From the bottom, its rows hold the vcm divider beside the pnp array, the R2 and R1 array with the drop strings, the decap with the op-amp's input pair and tail mirror, the start-up devices, the pfet switches and the op-amp load in the n-well, the sources on `pg` with the steering pair, and four rows of the mirror array under the vdd rail.

- The nine pnp form a 3 by 3 array at the kit's pitch with XQa in the middle. The eight outer emitters (`eb`) are joined in a metal 1 ring.
- The R2 units lie in one row in the order abbaabbaab, R1, baabbaabba, so that R1 sits in the middle, with an RE dummy at each end. The drop strings form a second array in the same row.
- XMa, XMb, XMix, XMix1 and XMiy1 (96 fingers) form a common-centroid array of 4 rows by 12 places of two fingers that share a drain. Every device is point-symmetric about the middle, and each row has a dummy at each end.
- The op-amp's input pair and its load are each drawn ABBA between dummies.
- The 12 top and 12 bottom copies of the divider are interleaved in one array (tcct six times) with dummies at both ends. Each tap copy is two pieces stacked end to end in one top place.

XMagc has its drain on vss inside the n-well. It runs on a metal 3 column of its own down to the vss track of the last substrate row, because a vss track in an n-well row would be tied to the row's vdd strips.

Results after extraction
------------------------

These figures come from `signoff run signoff/vco.toml` on the extracted cell, on the sizing committed with this text (wiring capacitance 866 fF):

=========  ===========  ======  =======  =========  ============  ==========  ======  =====  =========
corner     RE*IX (%)    IX uA   settle   pushing    drop (V)      own (uA)    off uA  agc    vcm (mV)
=========  ===========  ======  =======  =========  ============  ==========  ======  =====  =========
tt         0.15         14.98   0.28 us  0.017 %/V  0.384-0.395   33.8        0.64    1.4 %  0.06
ss_cold    0.24         13.02   0.31 us  0.001 %/V  0.371-0.401   29.5        0.56    2.2 %  0.00
ss_hot     0.00         13.05   0.24 us  0.062 %/V  0.386-0.403   29.9        0.56    0.8 %  0.03
ff_cold    0.40         17.58   0.25 us  0.011 %/V  0.385-0.388   39.5        0.75    1.7 %  0.12
ff_hot     0.06         17.64   0.21 us  0.057 %/V  0.391-0.400   40.4        0.75    0.7 %  0.13
=========  ===========  ======  =======  =========  ============  ==========  ======  =====  =========

Every row is met at every corner. IX1 lies within 0.15 % of IX/4 and IY1 within 1.3 % of 5*IX/4 (rows bias_ix1 and bias_iy1). The kick tap sits 49.98 mV and the amplitude reference 124.93 mV above vcm. The whole supply current with `agc` high is 45.9 to 62.2 uA, of which 31.8 to 44.0 uA are delivered on ix, ix1 and iy1 and counted with the OTAs. With `agc` low the iy1 leg's current goes to vss, which the own-current row counts.

The sizing report replaces its estimates of the bias block and the DAC with their simulated own currents at each corner (robgyra.report runs robgyra.bias.supply_body and robgyra.trim_dac.supply_body on their netlists).

Mismatch and other limits
-------------------------

RE*IX under mismatch has no row. `signoff sim signoff/vco.toml bias_tran --corner tt --samples 10 --schematic` gives abs(RE*IX/0.5001 - 1) of 0.01 to 7.7 % over its 10 samples, from the op-amp's offset across R1 and from the mismatch of the W = 1 um, L = 2 um mirror fingers between the core branches and `ix`. This error is trimmed out at 27 C together with the rest of the frequency spread, but at 3 sigma it is wider than the margin of the DAC's range, so the trim rows under mismatch will decide it. Longer mirror fingers (L = 4 um) and a larger op-amp halve it on the schematic, but the doubled capacitance of `pg` then slows the settling of IX to 0.5 to 0.7 us, over its row.

The rows are judged in ngspice, which drops the xhigh_po temperature coefficient (tc1 = -1.47e-3/K). With the coefficient, IX would span about 12.7 to 19.2 uA over the corners, outside the 20 % of the row. RE*IX does not move, because R2 and RE are of the same type.

vcm settles with a time constant of about 1.4 us after the supply comes up, because its divider is 0.7 MOhm against the decap. Raise `en` no earlier than 8 us after vdd, so that the kick starts from the right level.
