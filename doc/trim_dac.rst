Trim DAC
========

The trim DAC turns the tuning current into the IY of the gyrator. It sinks `itune` and sources IY = itune*(58 + code)/72 out of `iy`, where code is trim[4:0] with trim4 as the most significant bit. The gain runs from 58/72 = 0.806 at code 0 to 89/72 = 1.236 at code 31 and is exactly 1 at code 14. Each step is one unit of the binary array, so it is 1/58 of IY (1.72 %) at code 0 and 1/88 (1.14 %) at code 30.

Ports
-----

=====================  =========  =====================================================================
port                   direction  description
=====================  =========  =====================================================================
itune                  input      tuning current, sunk into the input diode, 15.3 to 61.3 uA
trim4 ... trim0        input      trim code, CMOS levels, trim4 the most significant bit
en                     input      enable, high for operation; low stops `iy` and the DAC's own branch
iy                     output     IY, sourced into the iy port of the gyrator (four nfet diodes)
vdd                    supply     1.8 V
vss                    supply     ground and substrate
=====================  =========  =====================================================================

Circuit
-------

Every nfet of the array is a finger of one unit device (nfet_01v8, W = 7.5 um, L = 4.5 um). The input diode XMin1 to XMin4 holds 72 times 4 = 288 unit fingers. Beside it lie the fixed leg XMfix of 58 fingers and the bits XMb0 to XMb4 of 1, 2, 4, 8 and 16 fingers, each bit one device. Every unit carries itune/288, so the legs together carry IY/4. Their sum is mirrored by the pfet diode XMpd (12 fingers) and the output device XMpo (48 fingers of the same unit, W = 7.5 um, L = 3 um), which gives the mirror ratio of 4 and sources IY into `iy`. The ratio keeps the DAC's own branch at IY/4 (9.3 uA at the nominal itune and code 14), and the nfet units then carry the same current in the input diode and in the legs.

Each leg has a series switch of the same number of fingers (XSb0 to XSb4 on trim0 to trim4, and XSfix with its gate on vdd for the fixed leg), so every unit sees the same switch drop. The switch fingers are W = 7.5 um, L = 0.5 um. A switch carries at most 0.21 uA per finger, so its drop is well under 1 mV.

A cascode holds the drains of the leg units at the input diode's gate voltage. XKin (8 switch fingers) is a diode between `itune` and the input diode, and XKsum (2 fingers, a quarter of XKin, as the legs carry a quarter of itune) has its gate on `itune` and its source on the switches' common node `sum`. `sum` therefore sits within 10 to 25 mV of the diode's gate `ngate`. Without the cascode the unit drains sat at the pfet diode's gate, which falls by about 0.2 V over the itune range while the nfet diode rises by 0.06 V. The units' output conductance in weak inversion (about 10 % per volt at L = 6 um) then spread the gain from +2.0 % at the lowest itune to -0.9 % at the highest, and the gain error reached 2.7 to 3.0 % at the hot corners. With the cascode it is at most 0.42 %. The cascode costs headroom on `itune`, which rises to 1.26 V at tt and 1.34 V at ss_cold at the highest itune and code 31. The source of itune must comply up to that level.

The enable switch XSen (4 switch fingers, gate on `en`) lies between the cascode and the pfet diode. With en low it opens the summed leg, and the pull-up XMpu (one pfet finger, gate on `en`) takes the pfet gate `pgate` to vdd, so XMpo is off. Only the external itune then flows. Because a pfet conducts when its gate is low, the pull-up needs no inverted enable, and the cell holds no inverter.

The units run in weak inversion (gm/ID of 23 to 24), because the unit current is only 53 to 213 nA. Even a unit of 0.5 um by 8 um stays at gm/ID of 10 to 17 there, so their matching is set by the gate area. The kit's threshold mismatch of 3.356 mV um over the 33.75 um2 of a unit gives 0.58 mV, or a current mismatch of about 1.4 % per unit. Under mismatch the largest step then stays below 1.77 % (table below).

The kit's models choose their bin by the total width of an instance, not by the width of a finger. With 2 um fingers a one-finger bit falls into the 1 to 3 um bin and a 16-finger bit into the widest bin (7 to 1010 um), and on the schematic the bits then differed by up to 19 % in current per finger. Every finger is therefore at least 7 um wide, so that every instance from one finger up lies in the widest bin. The input diode is split into four devices of 72 fingers, because one device of 288 fingers (2160 um) is wider than any bin and has no model. robgyra.trim_dac refuses sizes that break either rule.

Sizes
-----

The sizes are set in the [trim_dac] table of design/vco.toml (finger widths and lengths, the mirror ratio, the number of input devices, the cascode, enable and pfet finger counts). The sizing tool checks them, takes N0 = 58, ND = 72 and the number of bits from [trim], and writes them to the [trim_dac] table of design/sizing.toml, from which the schematic, the layout and the testbench are built. The mirror ratio must equal dac_mirror_ratio of [budget], which counts the DAC's own branch at IY/4 in the supply budget.

Layout
------

The cell (156.7 um by 188.8 um) is built by layout/trim_dac.py from unit fingers of Magic's generators, placed and wired with klayout.db. The 377 nfet unit fingers form a common-centroid array of 13 rows of 29, with a dummy at each end of every row. Each device is point-symmetric about the middle of the array, where the one-finger bit XMb0 sits. The places are handed out in pairs about the middle, nearest first, to the device that lags most behind its share, so every device is spread over the whole array (layout/trim_dac.py prints the array row by row). The row of switches, the cascode pair and the enable switch lies above the array. The pfet mirror lies in two rows at the top. Each row holds the pattern o o d o o (o for an output finger, d for a diode finger) six times, so the diode and output fingers are interdigitated with a common centroid. The pull-up XMpu stands on its own at the end of the upper row.

The dummies have gate, source and drain on their well's tap, and they stand apart from the array by a diffusion break, because a dummy that shared its diffusion with the first unit would bring its gate bar within 50 nm of the units' bar. The vdd and vss rails run on metal 1 along the top and bottom edges. The ports itune, trim4 to trim0, en and iy are labelled on their metal 3 columns, and vdd and vss on the rails. The cell holds no metal 4. The extraction gives 2193 fF of wiring capacitance, the largest share (about 1 pF) on `ngate`, which is a DC node.

Testbench trim_dac_dc
---------------------

The testbench drives the cell from `{vdd}`, sinks itune with an ideal current source, and loads `iy` through a 0 V ammeter with four nfet diodes of one IY tail finger each (W = 13.16 um, L = 1 um), as the iy pin of the gyrator does. One .control loop takes DC operating points at all 32 codes at the low, nominal and high itune of design/sizing.toml (15.345, 37.142 and 61.315 uA), and one more with en low at the high itune and code 31, and writes them as one table. The post script (robgyra/trim_dac.py) refuses a table whose itune, code or en column differs from what the deck should have set, and an IY that is not positive. It prints:

================  ====================================================================================
figure            meaning
================  ====================================================================================
gain_error_pct    largest abs(IY/itune / ((58 + code)/72) - 1) over every code and itune, in percent
step_max_pct      largest step (IY(k+1) - IY(k))/IY(k) over k = 0 to 30 and the three itune, in percent
step_min_pct      least such step, negative where the DAC is not monotonic
headroom_pct      abs(G(high itune, 31)/G(nominal itune, 31) - 1), in percent
iy_off_ua         abs(IY) with en low
own_ua            supply current less IY out, at the nominal itune and code 14
gain_code14       IY/itune at the nominal itune and code 14, which must be 72/72 = 1
================  ====================================================================================

Limits
------

===========================  ===============  =====================================================================
row                          limit            reason
===========================  ===============  =====================================================================
trim_dac_gain_error          at most 2 %      The trim gain needed (0.873 to 1.149) lies inside the DAC's 0.806 to 1.236 with 7.6 % to spare at the top. 2 % for the DAC and 2 % for mismatch in the core leave 3.6 %.
trim_dac_step_max            at most 1.9 %    Half the largest step stays inside the 1 % trim row.
trim_dac_step_min            at least 0.5 %   The DAC stays monotonic with margin.
trim_dac_step_max_mismatch   at most 1.9 %    As trim_dac_step_max, over 10 mismatch samples at tt.
trim_dac_step_min_mismatch   at least 0.5 %   As trim_dac_step_min, over 10 mismatch samples at tt.
trim_dac_headroom            at most 1 %      The gain at the top code must not sag at the highest itune.
trim_dac_off                 at most 0.01 uA  With en low the gyrator must be off.
===========================  ===============  =====================================================================

Results after extraction
------------------------

These figures come from `signoff run signoff/vco.toml` on the extracted cell, on the sizing committed with this text. `signoff sim signoff/vco.toml trim_dac_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3` gives the same.

=========  ===============  ============  ============  ============  ===========  ======  ===========
corner     gain error (%)   step max (%)  step min (%)  headroom (%)  iy off (uA)  own uA  gain_code14
=========  ===============  ============  ============  ============  ===========  ======  ===========
tt         0.26             1.715         1.130         0.074         1.0e-4       9.28    1.0001
ss_cold    0.34             1.715         1.128         0.128         0.9e-4       9.28    0.9990
ss_hot     0.35             1.715         1.130         0.076         1.2e-4       9.28    1.0008
ff_cold    0.23             1.715         1.130         0.076         0.9e-4       9.28    0.9997
ff_hot     0.42             1.715         1.129         0.077         1.2e-4       9.28    1.0014
=========  ===============  ============  ============  ============  ===========  ======  ===========

Every row is met at every corner. The largest step is the one from code 0 (1/58) and the least the one into code 31 (1/88), as for an exact DAC. The own current is IY/4 at every corner. The schematic (`--schematic`) gives the same within 0.05 % in gain error and 0.03 % in the steps.

Under mismatch
--------------

`signoff sim signoff/vco.toml trim_dac_dc --corner tt --samples 10 -j 3` on the extracted cell gives:

==================  ===============  ================
figure              nominal          10 samples
==================  ===============  ================
step_max_pct        1.715            1.709 to 1.766
step_min_pct        1.130            1.057 to 1.124
gain_error_pct      0.26             0.22 to 1.47
headroom_pct        0.074            0.017 to 0.200
gain_code14         1.0001           0.9947 to 1.0098 (sigma 0.52 %)
==================  ===============  ================

The step rows are met in every sample. The gain under mismatch has no row, but its spread (at most 1.47 %) stays inside the 2 % that the trim range leaves for the DAC. Most of it comes from the pfet mirror: with 6 pfet fingers of L = 1.5 um the sigma of gain_code14 was 1.6 % on the schematic, and the present 12 fingers of L = 3 um bring it to about 0.5 to 0.9 %.

Known limits
------------

These cases were found by the design review (doc/design_review.rst, D1 to D4) and no row covers them yet.

- After `en` rises, `iy` takes 0.95 to 1.01 us to settle to 1 % at the lowest itune and code 0, because the leg current slews the gate of the pfet mirror down from vdd. The top-level startup bench at the low end of the tuning range will show what this costs.
- `iy` moves by 1.0 to 4.1 %/V with vdd through the channel-length modulation of the 1:4 mirror, so the DAC pushes the frequency more than the bias block does.
- The source of itune must comply up to 1.34 V at the pin (ss_cold, 61.3 uA, code 31), which leaves it 0.37 V at a supply of 1.71 V.
- At 1.71 V, ss_cold, the highest itune and code 31 the gain error reaches -1.01 %, inside the 2 % row, which is judged at 1.8 V.
