VCO top
=======

The top cell `vco` joins the core, the bias block, the trim DAC and the amplitude loop. Node b of the tank is the output `out`. It is drawn in xschem (xschem/vco.sch) and is not laid out yet. The amplitude loop (`limiter`) has its symbol but no schematic yet, so the top cannot be netlisted, and the benches below are rendered by `make benches` but are not yet listed in signoff/vco.toml. Until they are, the top-level rows stay on signoff/pending.

Ports
-----

=============  =========  ==============================================================================
port           direction  description
=============  =========  ==============================================================================
en             input      enable, high for operation; low stops the bias and holds the start-up kick
itune          input      tuning current, sunk by the block (15.3 to 61.3 uA over the tuning range)
trim4 ... 0    input      trim code, CMOS levels, trim4 the most significant bit
out            output     sine at node b, for at most 50 fF
vdd, vss       supply     1.8 V and ground
=============  =========  ==============================================================================

Raise `en` no earlier than 8 us after vdd, so that vcm has settled (doc/bias.rst). The source of itune must comply up to 1.34 V at the pin (doc/trim_dac.rst).

Instances
---------

=========  ==========  =====================================================================================
instance   cell        connection
=========  ==========  =====================================================================================
XB         bias        IX of the gyrator (ixg), a1's ix and iy (ixa, iya), ilim, vcp, vcn, vcm, vkick, vamp
XD         trim_dac    itune and trim[4:0] in, IY of the gyrator (iyg) out
XG         gyrator     between a and out, with vcm on its reference inputs
XA1        ota         a1, senses out on its inverting input and drives a
XL         limiter     the amplitude loop and the kick, drives agc of the bias block
XRt, XRb   resistors   the load R split on a, to vdd and to vss
XC1u, XC2u MIM units   C1 on out and C2 on a, four units of the gyrator's MIM each
=========  ==========  =====================================================================================

Testbenches
-----------

Every deck drives the top from `{vdd}` through 1 Ohm, across which the supply current is read, sinks itune with an ideal source drawn from the sensed supply (so the supply current includes itune), sets the trim pins to CMOS levels and loads `out` with 50 fF. Each run starts with `en` low and raises it at 0.05 us. The transients use steps of at most 0.25 ns. Decks other than startup simulate 1.5 us of settling plus 1.25 times 8 periods at the slowest corner's predicted frequency. Frequency comes from zero crossings over the last whole periods after settling (at least 8), never from an FFT bin. A run that does not oscillate (its last two periods under 0.1 Vpp or more than 10 % from the two before) prints, for every figure of its bench, a value beyond the figure's limit (robgyra.waveform.dead_figures).

=========  ==========================================================================================  ================================================
bench      what it runs                                                                                figures
=========  ==========================================================================================  ================================================
tune       five itune points from the low to the high end of the tuning range, code 16                 fmin_mhz, fmax_mhz, linearity_pct, vpp_min, vpp_max
startup    `en` at both ends of the itune range, code 16, for 3.5 us                                   startup_us (the slower end), vpp_min, vpp_max
predict    the tool's nominal itune at code 16                                                         error_pct against `robgyra predict`, freq_mhz, predicted_mhz
trim       code 16 at the nominal itune, then the code that the proportional law calls for and its     error_pct, code, freq_mhz
           two neighbours, in one deck
run20      code 16 at 27 C gives the process's code; that code at the corner's own temperature sets    idd_ma, thd_pct, freq_mhz, out_vpp, code, itune_ua
           itune in proportion to 20 MHz; the last run is measured
=========  ==========================================================================================  ================================================

The trim and run20 decks find the frequency inside ngspice from 8 periods after settling (a meas of `per8`, which may fail on a dead run, as the benches' may_fail say), and set the trim sources from the code they compute. The post scripts read the code of each run back from the levels on the trim pins. THD is taken by FFT over the last 8 whole periods, harmonics 2 to 9, and the supply current is averaged over the same periods.

Once the benches are listed, the project's own rows are to hold the amplitude at `out` between 0.2 and 0.3 Vpp over the tuning sweep and at 20 MHz, and the frequency that run20 reaches within 1 % of 20 MHz.
