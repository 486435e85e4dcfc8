Robgyra OTA DC transfer
* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0

* IX from VREF across a copy of RE, as in the bias block, and a quarter of IX and IY into the references
vref vref 0 dc {{ vref_v }}
xrx vref rxs vss {{ re_model }} L={{ re_length }} mult=1
vrx rxs 0 dc 0
fix vdd ix vrx 0.25
iiy vdd iy dc {{ iy_ua[0] / 4 }}u
{{ cascode_bias }}

* Differential input around vcm, output held at vcm
vcm cm 0 dc {{ vcm }}
vd d 0 dc 0
ep inp cm d 0 0.5
en inn cm d 0 -0.5
vout out 0 dc {{ vcm }}

xdut inp inn out ix iy vcp vcn vdd vss ota

.control
set wr_singlescale
set wr_vecnames
{% for iy in iy_ua %}

* IY = {{ iy }} uA
alter iiy dc = {{ iy / 4 }}u
dc vd -0.6 0.6 0.005
let iy = 0*i(vout) + {{ iy }}e-6
wrdata ota_dc_iy{{ loop.index }}.txt i(vout) iy
{% endfor %}
.endc
.end
