Design review
=============

This table keeps the findings of the design review of the plan, and the cases of the second review, with the test or run that covers each. A finding whose test does not exist yet says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With C = C1*C2/(C1+C2), node x swings twice the output and drives g3 and g4 out of their input range.
     - serious
     - C = 4*C1*C2/(C1+C2), that is C = 2 pF with C1 = C2 = 1 pF, and R = 20 kOhm.
     - tests/test_gyrator.py drives the gyrator's tank at its 20 MHz resonance at every corner and fails when the swing of x differs from that of b by more than 10 %. The ratio is 1.003 to 1.032 on the schematic. The sizing report gives the least margin of every OTA device above vdsat plus 50 mV with 0.15 V on one input at every corner (28 mV at least, XMc1 at ss_cold).
   * - R2
     - The plan's Gm formula was low by a factor of 2, so the oscillator would have run near 36 MHz.
     - serious
     - Gm = 2*(IY/(2*IP - IX))/(n*RE + 2/gm_in).
     - tests/test_ota_formula.py compares the simulated Gm of the OTA schematic with the formula at the nominal IY at every corner, with n and gm_in from the operating point and a tolerance of 15 %. The simulated Gm lies 6.8 to 7.5 % below the formula, from the mirror losses and the gain cell's departure from weak inversion.
   * - R3
     - Gain-cell diodes on a replica of the IY tail break KCL or remove the tuning.
     - serious
     - Folded input with pfet sources of IX per side, and the diode pair's common source on a resistor carrying IX.
     - tests/test_ota_saturation.py prints every device's drain-source voltage against its saturation voltage at the smallest and largest IY at every corner, and fails on a device with less than 50 mV of margin. Every device passes. The ota_dc bench shows Gm within 1.2 % of proportionality to IY after extraction.
   * - R4
     - The gain-cell pole gives the gyrator a negative Q at 30 MHz, and the tank oscillates on its own.
     - serious
     - CE across RE cancels the excess phase, with a lead resistor in series with C as the fallback, and a gain-cell length of at most 0.25 um.
     - The gyrator_ac bench gives the inductor Q at the IY that tunes 10, 20 and 30 MHz at every corner, and the row gyrator_q holds it at 5 or more at 30 MHz after extraction (5.9 at ss_cold, the least). tests/test_gyrator.py shows that the tank without the amplifier decays at every corner at the 10 and 30 MHz IY. The decay of the tank alone agrees with the loop model within 20 % at tt, once the test kicks a and b apart instead of b alone (doc/gyrator.rst).
   * - R5
     - The trim range is short at the ss corner with high capacitance.
     - serious
     - N0 = 58 and ND = 72, a trim gain of 0.806 to 1.236.
     - Partly covered. The sizing report gives the trim gain needed at every corner from the prediction, 0.873 to 1.151, inside 0.806 to 1.236. The trim row and a DAC bench over all 32 codes are not built yet.
   * - R6
     - The OTA Gm drifts about -1000 ppm/K through the 2/gm_in term.
     - serious for the drift row
     - The trim row is held at 27 C. A drift study will cancel the drift with a tracking temperature coefficient on RX or with local feedback on the input devices.
     - Not covered yet. The drift bench is a stretch row.
   * - R7
     - The tail fault could not be planted, because the four gyrator OTAs are one cell.
     - serious
     - Fault patches change the gyrator's schematic and layout for g1 or g2 only, and a bench that finds no oscillation prints a failing figure.
     - Not covered yet. The two fault entries come with the gyrator and the top cell.
   * - R8
     - Start-up misses 2 us at the lowest bench frequency from an undefined kick.
     - serious
     - A defined kick of about 50 mV on node b released by en.
     - Partly covered. The sizing report gives the start-up time from the closed-loop roots at each corner's lowest bench frequency, 0.68 to 0.71 us with 0.5 us of bias settling. The startup rows are not built yet.
   * - R9
     - The CI time budget did not close.
     - serious
     - Benches start near the settled amplitude, the trim search runs in one deck, and the run count is planned.
     - Not covered yet. The CI log times each stage, and the first extracted top netlist will confirm the time per run.
   * - R10
     - With vcm at 0.9 V the input pair's tail leaves saturation at the trough at ss and 0 C.
     - serious
     - vcm of about 1.0 V and input devices sized for a low VGS.
     - tests/test_ota_saturation.py runs ss_cold with 0.15 V on one input below and above vcm and with a symmetric drive, and every device keeps its margin. The ota_dc bench gives input_range_mv at every corner (212.6 mV at least, at ff_cold, after extraction).

Cases of the second review
--------------------------

The second review read the plan and the specification and simulated nothing. Each case below was worked through against the plan as it stands. Where the part is not built yet, the rule that answers the case is written into the reason of the pending row of that part, so that it is in force when the part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - case
     - what was found
     - rule
     - status
   * - 1
     - The trim gain (58 + code)/72 is 1 at code 14, not at code 16. If the nominal itune gives 20 MHz at code 16, the DAC reaches only 58/74 = 0.784 to 89/74 = 1.203 of it, against the 0.82 to 1.23 that the spread table needs. A slow die with 2 % mismatch stays about 2 % low at code 31. The case holds.
     - The nominal itune is the current that gives 20 MHz at tt, 27 C and code 14. The tune and predict benches stay at code 16, whose gain is 74/72 = 1.028.
     - Not built yet. The rule stands in the pending rows of trim_accuracy and trim_accuracy_mismatch.
   * - 2
     - The CI budget counted 20 s of one core for each run, but every run simulates 2 us at 20 s per us. The 144 runs take about 96 core-minutes, or 48 minutes on 2 cores, and CI would take about 79 minutes against the limit of 60. The fallback of fewer mismatch samples is not open, because the specification fixes 10 samples. The case holds.
     - Benches are budgeted by simulated time. A deck other than startup simulates its settling plus 8 periods of its own frequency and no more (under 1 us at 20 MHz, about 1.2 us at 7 MHz). The number of samples is never cut.
     - Not built yet. The rule stands in the pending row of the top cell.
   * - 3
     - No row or bench reads the amplitude at `out`, so an oscillator that settles at 50 mVpp passes every row. The case holds.
     - run20 and both ends of the tune sweep print the peak-to-peak voltage at `out`, and a project test fails when it lies outside 0.2 to 0.3 Vpp at any corner.
     - Not built yet. The rule stands in the pending rows of thd and tuning_low.
   * - 4
     - A run without oscillation prints 0 MHz, and tuning_low (a maximum of 10 MHz) passes it. run20 prints freq_mhz = 0, and the low supply current of a dead circuit passes supply_current. The case holds.
     - A run that finds no oscillation prints, for every figure of its bench, a value beyond that figure's limit (for example fmin_mhz = 999, fmax_mhz = 0, idd_ma = 999, thd_pct = 999, error_pct = 100).
     - Not built yet. The rule stands in the pending rows of tuning_low and supply_current. The OTA benches already fail a run whose figure cannot be measured.

Review of the plan changes
--------------------------

Four changes were made to the plan while the OTA was built: the IY share in the input tails of the OTA (A), the nominal itune at code 14 (B), the CI budget by simulated time (C), and the rule for runs without oscillation (D). They were given, with the specification and the plan only, to a reviewer who had no part in them, and who worked concrete cases with the kit's models in ngspice. The findings and what was done about each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - change
     - case
     - severity
     - action
   * - A
     - The share of IY comes out of the gain-cell diodes, whose current falls from 14.3 to 12.8 uA over the IY range, so the gain-cell pole is no longer fixed. In a gyrator of four OTAs with an ideal 2 pF, the Q at 30 MHz at ff and 70 C was about -12 with the change and -24 without, and about 5.0 and 4.3 at ss and 0 C.
     - serious
     - The gyrator fails gyrator_q at ff and 70 C with or without the change, so CE or the lead resistor at x must be sized per corner at the 30 MHz IY, with the diode current as it is. This belongs to the gyrator and stays open under the row gyrator_q.
   * - A
     - The share is IY/49 per side at tt, IY/59 at ss and 0 C and IY/40 at ff and 70 C, not IY/40 as first written.
     - minor
     - The OTA notes give the simulated shares. The sizing tool must take the share from simulation, not from the width ratio.
   * - C
     - An FFT window of 8 periods of the predicted frequency has bins 12.5 % apart, so a true 7 % error reads 12.5 % and a true 5 % error reads 0 %.
     - serious
     - The frequency of every bench is read from zero crossings over at least 8 measured periods, never from the FFT bin of a window set by the prediction. This rule stands in the pending row of predict_error.
   * - C
     - At ss and 70 C the lowest tune point is about 6.7 MHz, so 8 periods take 1.19 us. With startup at 2 us per run, only about 0.35 us of settling per run is left in the budget.
     - minor
     - The budget is recomputed per bench when the top cell is extracted. Corners and samples are never cut.
   * - D
     - A run that decays from its .ic shows 8 clean periods and 0.23 Vpp over the record, and a run that never starts reaches "90 % of its settled amplitude" at once, so no run is ever found dead.
     - serious
     - A run is oscillating only if the amplitude of its last two periods is above 0.1 Vpp and within 10 % of the two periods before. out_vpp and the start-up reference amplitude are taken over the last periods. This rule stands in the pending rows of tuning_low and startup.
   * - D
     - linearity_pct and the drift have no sentinel, and one dead tune point would set fmax_mhz = 0 although the top of the range works.
     - minor
     - Sentinels are given per point and per figure, with linearity_pct = 999.
   * - none
     - The OTA input range at IY = 20 uA with an ideal IX of 30 uA is 182 mV at ff and 0 C and 196 mV at ff and 70 C, under the 200 mV row. It passes when IX follows RX, as the bias block will make it.
     - serious
     - The OTA testbenches take IX from a copy of RE in the testbench (IX = VREF/RX), as the bias block will. The figure is in the sign-off run.

Change B survived every case tried: the codes needed lie between about 3 and 27 at every trim corner. The reviewer also found change A sound for Gm linearity (0.5 to 1.2 % over the corners), for the input range at the largest IY, for the headroom of the IY tail, for mismatch of the correction devices and for the amplifier OTA.

Review of the gyrator changes
-----------------------------

Three more changes were made while the gyrator was built: one ix and one iy input for the gyrator, shared by the four OTAs' diodes in parallel, instead of four matched legs (E), CE sized for a lead of 1.4 degrees at tt instead of zero phase (F), and the OTA's output mirrors shortened to 0.25 um (G). They were given, with the specification and the plan only, to a reviewer who had no part in them, and who ran the gyrator schematic in ngspice with the kit's models, mismatch included.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - change
     - case
     - severity
     - action
   * - F
     - At ff and 70 C the extracted series resistance of the inductor at 30 MHz is only about +8 Ohm (Q of 936). Under mismatch (10 seeds at ff and 70 C on the schematic) it spread from -201 to +271 Ohm, and five or six of ten samples had a negative loss. At tt the spread was 138 Ohm (one sigma), about 0.4 degrees of phase per OTA, while the window in which Q lies above 5 is 5.7 degrees wide and the corner spread of the phase already takes 5.4 degrees.
     - serious
     - CE is now two nfet capacitors from the input sources to vdd, whose zero follows the gain cell's gate capacitance. The corner spread of the phase fell from 5.4 to 3.5 degrees, and the series resistance at ff and 70 C is now about 410 Ohm (Q of 18.7), about 3 sigma of the mismatch spread the reviewer found at tt. The gyrator Q under mismatch has not been simulated again and stays open, because the row gyrator_q has no mismatch variant. `signoff sim` with 10 samples at ff_hot could not measure it either: in 9 of 10 samples the bench's free port sat more than 100 mV from vcm and the post script refused the run.
   * - F
     - At ss and 0 C, Q at 30 MHz was 5.5 after extraction, about 160 Ohm or 1.2 sigma of the mismatch spread above the limit, and 4.8 to 4.9 on the schematic at IY of 84 to 92 uA.
     - minor
     - With the nfet CE it is 5.9 after extraction, about 250 Ohm above the limit. Open, with the case above.
   * - G
     - With the mirrors at 0.25 um the OTA's output offset current is -1.6 to -2.2 uA over the IY range at tt, against -0.4 to -0.6 uA at 0.5 um. At the smallest IY this is about 30 mV referred to the input.
     - minor
     - Noted. No row fails from it. The gyrator bench shows b 49 to 70 mV below vcm with a held at vcm.

Change E survived the cases tried. The IY of the four OTAs stayed within about 1.4 % of their mean over 10 seeds, and the planted fault with g1's IY tail at half width lowered the frequency estimate by about 14 %, near the plan's 13 %. Change G's cost in loop gain (the oscillation needs Gm1*R of up to 4.9 against the plan's 2 to 3) is stated in doc/gyrator.rst and was not simulated further by the reviewer.

Review of the core at the power budget
--------------------------------------

The whole oscillator on the schematic did not start at four of five corners, and with the amplifier raised until it did, the core drew 1.45 to 1.5 mA. The plan was revised (a smaller tank sized from a supply budget of 0.75 mA, half the IX, references at a quarter, R of 50 to 80 kOhm, a1 with IY1 a fixed multiple of IX1 and Gm1*R at twice the loop model's need). The first review of that revision found V1 to V3. The design built from it (C1 = C2 = 0.65 pF, C = 1.30 pF in eight units, R = 58 kOhm, IX = 15 uA, low-voltage cascodes on the OTA's output mirrors, CE for a lead of 3.25 degrees at tt) was then given, with the specification and the plan only, to a reviewer who had no part in it, and who worked cases by hand and in ngspice with the kit's models. Its findings are W1 to W8. The reviewer worked on the sizing before the correction ratio and CE were changed for Gm linearity (C1 = 0.70 pF, R = 54 kOhm), so its figures are about 5 % off the committed ones.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - run20 cannot reach 20 MHz at ss and 70 C: the drift of the 2/gm_in term raises the trim gain needed to about 1.27 against the DAC's 1.236, and at code 31 f stays 2.4 % low, so supply current and THD would be read off 20 MHz.
     - serious
     - run20 keeps the code found at 27 C for its process and sets 20 MHz with itune at its own temperature.
     - Not built yet. The rule stands in the pending rows of supply_current and thd. At 27 C the sizing report gives a trim gain needed of 0.873 to 1.149.
   * - V2
     - A clamp cannot hold the amplitude against the spread of excess gain (Gm1*R needed 1.4 to 3.9 over corners and range), and with 25 % parasitics and C = 2*C1, x swung 10 % more than `out`.
     - serious
     - An amplitude loop sets IY1 from a peak detector on `out`. C is sized so that x swings like b with the parasitics counted.
     - The loop is not built yet, and its rule stands in the pending row of the limiter. The built cells fail this fix: with a1 at zero IY1 the core holds a large-signal oscillation after `en`, so a loop on IY1 alone cannot hold the amplitude (signoff/pending). tests/test_size.py checks the node capacitances by hand, and tests/test_gyrator.py holds the swing of x to that of b within 10 % at every corner (0.97 to 1.003 on the schematic).
   * - V3
     - The CI budget still counted 1 us per run, and CI would take about 79 minutes.
     - serious
     - Windows of settling plus 8 periods, unit tests that reuse the built gm/ID tables, and a time for every CI stage.
     - tests/test_gmid.py now reuses build/gmid (16 s against a sweep of its own). `make test` and .ci/run print the time of every stage. The windows stand in the pending row of the top cell.
   * - W1
     - The phase window has little room. After extraction the OTA's lead at 30 MHz is 5.18 degrees at ss_cold (Q = 5.47) and 0.24 degrees at ff_hot, most of the 4.9 degree spread coming from temperature. The reviewer's estimate of the xhigh_po temperature coefficient, which ngspice drops, and a second model library moved ff_hot to 0.3 degrees and ss_hot below zero. Under mismatch, five of nine samples at ff_hot have a negative loss at 30 MHz (Q = -14 at worst) and one at ss_cold lies at Q = 4.20.
     - serious
     - CE moved to a lead of 3.25 degrees at tt on the schematic, which centres the extracted corners. The layout was ordered to keep the lag nodes short. signoff and the tool both use the kit's combined model library, so the second library is not taken. Not fixed: the temperature part of the spread, which needs a zero that tracks kT/q.
     - gyrator_q in `signoff run` at every corner after extraction. The mismatch runs and their misses are listed in doc/gyrator.rst. Open.
   * - W2
     - The gyrator_ac post refused extracted runs at ff_hot because L turned negative at 78 MHz at the grid's lowest IY (5.7 uA, a third of the tuning bottom).
     - moderate
     - The resonance is the lowest crossing, and the search stops where L turns non-positive. The IY grid now spans the IY that the tuning can set (11 to 83 uA).
     - tests/test_gyrator.py (resonance cases), and `signoff run` measures every corner. At 11.2 uA, one mismatch sample of ten still has x more than 100 mV from vcm at both corners and is refused, a listed miss.
   * - W3
     - a1 starts at up to 10 times the need (ff_hot, low end) and reaches the OTAs' input range within 30 to 90 ns, faster than an amplitude loop that must keep its ripple low for THD can follow.
     - moderate
     - A clamp sized for 0.2 V peak, or a start IY1 that follows itune, held to that at ff_hot at the low end.
     - Not built yet. The rule stands in the pending row of the limiter. The oscillator test on the schematic shows the growth without a limiter (13 to 69 /us).
   * - W4
     - The supply margin to the 0.75 mA target is thin: the xhigh_po temperature coefficient adds about 11 uA at ss_hot, and the 60 uA for the bias block already holds 30 uA of cascode replicas at one finger each.
     - moderate
     - The replicas are to be narrow fingers at the same current density. The design target is half the limit, and the worst corner is at 708 uA.
     - The rule stands in the pending row of the bias block. tests/test_size.py holds the committed core to the target at every corner.
   * - W5
     - Gm1*R over the need is exactly 2.00 at ss_cold at the top of the sweep, by construction, and the xhigh_po temperature coefficient at 0 C could take it to about 1.87.
     - moderate
     - No change. The tool sizes to what the simulator gives, and the drift of the need with the resistor's temperature coefficient belongs to the drift study, which is open.
     - tests/test_size.py checks twice the need at both ends at every corner. tests/test_oscillator.py starts at ss_cold at the top end (growth 28 /us).
   * - W6
     - At ff_hot the inductor's loss is negative at the bottom of the range (Q = -68 on the schematic at 10 MHz, -25 after extraction), so the tank without R would grow.
     - minor
     - No change. The series resistance takes about 1 uS off a loss of about 20 uS from R.
     - A listed miss of tests/test_gyrator.py. tests/test_oscillator.py starts at ff_hot at the low end.
   * - W7
     - The frequency drifts about -350 to -670 ppm/K with a fixed code, against the stretch row's 200 ppm/K.
     - minor
     - The drift study, which the plan leaves open.
     - Not covered. The drift row is a stretch row without a bench.
   * - W8
     - The amplitude loop must set IY1 from about 6 uA (bottom) to 35 uA (ss_cold, top), and a1 lags 2 to 3.4 degrees at 10 MHz at the smallest IY1.
     - minor
     - The prediction takes a1's gm, phase and capacitances at the IY1 where the loop gain is one.
     - tests/test_size.py checks that a1 sits where the loop gain is one at tt and ff_hot at the low end.

The reviewer found sound: the cascodes' output conductance (0.035 to 0.30 uS at vcm and at most 0.42 uS at vcm +- 0.15 V, every corner), the tolerance of the cascode bias drop (0.30 to 0.45 V), Gm1*R tracking the resistor corner (about 10 at every corner), node a at vcm at every corner, the parasitic share on b (11 to 14 % of C1), the trim gain needed, the supply at 30 MHz (about 0.85 mA by estimate), the settling of the bias nodes (3 to 7 ns) and the mismatch of the quarter references (about 2.5 % of IY per OTA, which the trim absorbs).

Review of the bias block and the trim DAC
-----------------------------------------

The plan took VREF from a resistor divider of vdd, which pushes the frequency by about -55 %/V. The bias block was therefore drawn as a current-mode bandgap with the kit's vertical pnp, and the trim DAC as an nfet unit array with a cascode and a 1:4 pfet mirror. Both cells, with the requirements of their issue and the netlists, were given to a reviewer who had no part in them, and who ran them in ngspice with the kit's models at the five corners, at 1.71 and 1.89 V, under mismatch (60 samples of the bias block and 120 of the DAC at tt) and with the xhigh_po temperature coefficient emulated by resistor lengths. The reviewer worked on the bias block with R1 = 10.0 um, four and thirteen drop units and an op-amp pair of W = 6 um, L = 1 um. The findings and what was done about each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - finding
     - failing case
     - severity
     - what was done, and what covers it
   * - B1
     - RE*IX under mismatch: 60 samples at tt spread 0.451 to 0.563 V (sigma 4.7 %), 42 of them more than 2 % from 0.5001 V. The op-amp's offset (sigma 3.3 mV against 118 mV across R1) gives 2.8 %, the pfet mirror 1.8 %. At 3 sigma this would take the whole trim range.
     - serious
     - Partly fixed. The op-amp pair was made four times larger in area (W = 12 um, L = 2 um). Larger mirror fingers (L = 4 um) and a larger op-amp were tried on the schematic and dropped, because the doubled capacitance of `pg` slowed the settling of IX to 0.5 to 0.7 us against the 0.5 us row. With the committed sizes, `signoff sim signoff/vco.toml bias_tran --corner tt --samples 10 --schematic` gives abs(RE*IX/0.5001 - 1) of 0.01 to 7.7 % (10 samples, against 0.35 to 8.9 % before). This is a score, not a row, and it is still too wide for the trim margin at 3 sigma. It stays open for the trim rows under mismatch (trim_accuracy_mismatch), which will show whether the DAC range covers it.
   * - B2
     - RE*IX off centre without mismatch: +1.47 % at tt and +2.08 % at ss_hot, over the 2 % row.
     - moderate
     - Fixed. R1 is 10.35 um. The row bias_re_ix holds it at every corner after extraction (doc/bias.rst).
   * - B3
     - vcn and vcp left only 0.30 to 0.34 V on the OTA's mirror devices, and about 0.25 V at the top of the tuning range, where the cascode fingers carry 1.9 times their design current.
     - moderate
     - Partly fixed. The drops are five and fifteen RE units, and the rows bias_cascode_drop_min and _max hold the drop of one full OTA cascode finger at its design current between 0.3 and 0.55 V at every corner. The drop at the largest IY is not checked yet. It belongs to the top-level benches, where the OTAs run at the ends of the tuning sweep.
   * - B4
     - The vkick tap has a source resistance of about 685 kOhm, so a DC load on `b` of 58 kOhm holds b - a at 3.9 mV instead of 50 mV.
     - none for this core
     - No change. With `en` low, every OTA on `b` is off and `b` has no DC path but leakage, so the tap sets it. The kick bench of the top level (V(b) - V(a) just before `en`) will check it.
   * - B5
     - vcm settles with a time constant of about 1.4 us after power-up, so an `en` within about 8 us of vdd starts the oscillator from a wrong kick.
     - moderate
     - Stated as an operating condition in doc/bias.rst (`en` no earlier than 8 us after vdd). No test.
   * - B6
     - With the xhigh_po temperature coefficient, IX spans 12.7 to 19.2 uA (ss_cold to ff_hot), outside the 20 % of the row, and the block with its delivered currents draws 67.8 uA at ff_hot.
     - moderate
     - The rows are judged in ngspice, which drops the coefficient. doc/bias.rst states that the IX tolerance holds in simulation only, and that the own-current row leaves out the delivered currents, which the OTAs' characterization counts.
   * - B7
     - IX overshoots to 2.7 to 4.3 times its final value for about 50 ns after `en`.
     - minor
     - No change. The top-level start-up bench will show whether the OTAs or the amplitude loop respond to it.
   * - B8
     - The agc window lies at 0.14 to 0.53 V and follows vcp, which falls to 0.19 V at ss_cold and 1.71 V.
     - minor
     - No change. The amplitude loop's driver must reach it. The row bias_agc_range holds the current left with `agc` at vss.
   * - B9
     - vamp - vcm moves 118.8 to 131.3 mV over 1.71 to 1.89 V.
     - minor
     - No change. The amplitude window (0.2 to 0.3 Vpp) is 20 % wide against 5 %.
   * - D1
     - After `en`, iy takes 0.95 to 1.01 us to reach 1 % at the lowest itune and code 0, because the 3.1 uA leg slews the 1350 um2 of gate on `pgate` from vdd.
     - serious
     - Not fixed. It is a risk for the startup rows, which the top-level startup bench (both ends of the itune range, from `en`) will judge. doc/trim_dac.rst states it.
   * - D2
     - At 1.71 V, ss_cold, 61.3 uA and code 31 the gain error is -1.01 %.
     - moderate
     - No change. The row holds 2 % at 1.8 V, and this case stays inside it.
   * - D3
     - iy moves 1.0 to 4.1 %/V with vdd (channel-length modulation of the 1:4 mirror), more than the bias block's pushing.
     - moderate
     - Not fixed. No row covers the DAC's pushing. doc/trim_dac.rst states it.
   * - D4
     - The itune pin reaches 1.336 V, which leaves 0.37 V at 1.71 V for the source of itune.
     - minor
     - Stated in doc/trim_dac.rst as the compliance that the itune source needs.
   * - D5
     - With 120 samples the steps run 1.055 to 1.797 %, and mean plus 3 sigma of the worst step is 1.82 % against 1.9 %.
     - minor
     - No change. The mismatch rows keep 10 samples, as the specification's other mismatch rows do.

The reviewer found sound: the settling of IX (0.19 to 0.30 us at five corners and both supplies), the pushing of IX (0.015 to 0.094 %/V), recovery from a 50 mV supply step, a dip to 1.0 V and a 20 ns glitch on `en`, start-up from supply ramps of 1 to 100 us with `en` tied high, the en-low current (0.53 to 0.79 uA), the op-amp's tail headroom, IX against `agc`, IY1/IX1 under mismatch (4.92, sigma 1.5 %), the DAC's steps and gain over the corners at 1.71 and 1.89 V but for D2, and its off leakage.
