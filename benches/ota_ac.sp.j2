Robgyra OTA small-signal
* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0

* IX from VREF across a copy of RE, as in the bias block, and a quarter of IX and IY into the references
vref vref 0 dc {{ vref_v }}
xrx vref rxs vss {{ re_model }} L={{ re_length }} mult=1
vrx rxs 0 dc 0
fix vdd ix vrx 0.25
iiy vdd iy dc {{ iy_nominal_ua / 4 }}u
{{ cascode_bias }}

* Inputs and output at vcm
vinp inp 0 dc {{ vcm }} ac 0.5
vinn inn 0 dc {{ vcm }} ac 0.5 180
vout out 0 dc {{ vcm }} ac 0

xdut inp inn out ix iy vcp vcn vdd vss ota

.control
set wr_singlescale
set wr_vecnames
{% for point in ac_points %}

* IY = {{ point.iy_ua }} uA
alter iiy dc = {{ point.iy_ua / 4 }}u

* Drive the inputs differentially for Gm
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vout[acmag] = 0
ac lin 30 1meg 30meg
let iy = 0*frequency + {{ point.iy_ua }}e-6
wrdata ota_ac_{{ point.label }}_gm.txt i(vout) iy

* Drive inp alone for the input admittance
alter @vinp[acmag] = 1
alter @vinn[acmag] = 0
ac lin 30 1meg 30meg
wrdata ota_ac_{{ point.label }}_in.txt i(vinp)

* Drive out alone for the output admittance
alter @vinp[acmag] = 0
alter @vout[acmag] = 1
ac lin 30 1meg 30meg
wrdata ota_ac_{{ point.label }}_out.txt i(vout)
{% endfor %}
.endc
.end
