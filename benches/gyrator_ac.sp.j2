Robgyra gyrator two-port
* Supply and common mode
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 dc {{ vcm }}

* IX from VREF across a copy of RE, four OTAs in each gyrator and one alone
vref vref 0 dc {{ vref_v }}
xrx vref rxs vss {{ re_model }} L={{ re_length }} mult=1
vrx rxs 0 dc 0
fixf vdd ixf vrx 4
fixr vdd ixr vrx 4
fixo vdd ixo vrx 1
iiyf vdd iyf dc {{ gyrator_points[0].gyrator_ua }}u
iiyr vdd iyr dc {{ gyrator_points[0].gyrator_ua }}u
iiyo vdd iyo dc {{ gyrator_points[0].iy_ua }}u

* Drive a, with b at AC ground through an ammeter
* The capacitor leaves b without a DC path, so that g2 and g3 set b and x at DC.
vfa fa 0 dc {{ vcm }} ac 1
vfb fbg fb dc 0
cfb fbg 0 1
xfwd fa fb vcm ixf iyf vdd vss gyrator

* Drive b, with a at AC ground through an ammeter
vrb rb 0 dc {{ vcm }} ac 1
vra rag ra dc 0
cra rag 0 1
xrev ra rb vcm ixr iyr vdd vss gyrator

* Start the DC solution of the free ports and of x at vcm
* The gyrator's DC loop also has a state with an OTA output at a rail, which the solver can otherwise land in.
.nodeset v(fb)={{ vcm }} v(ra)={{ vcm }} v(xfwd.x)={{ vcm }} v(xrev.x)={{ vcm }}

* One OTA alone for Gm
voin oin 0 dc {{ vcm }} ac 1
vout oout 0 dc {{ vcm }}
xota oin vcm oout ixo iyo vdd vss ota

* MIM units of C, and one tank capacitor
vcu cu 0 dc {{ vcm }} ac 1
{% for unit in range(c_units) %}
xcu{{ unit + 1 }} cu 0 {{ mim_model }} W={{ c_unit_side_um }} L={{ c_unit_side_um }}
{% endfor %}
vct ct 0 dc {{ vcm }} ac 1
xct ct 0 {{ mim_model }} W={{ tank_side_um }} L={{ tank_side_um }}

.control
set wr_singlescale
set wr_vecnames
{% for point in gyrator_points %}

* IY = {{ point.iy_ua }} uA per OTA
alter iiyf dc = {{ point.gyrator_ua }}u
alter iiyr dc = {{ point.gyrator_ua }}u
alter iiyo dc = {{ point.iy_ua }}u

* Keep the DC of the undriven ports and of x
op
set fb_dc = $&v(fb)
set xf_dc = $&v(xfwd.x)
set ra_dc = $&v(ra)
set xr_dc = $&v(xrev.x)

ac lin 119 1meg 60meg
let iy = 0*real(frequency) + {{ point.iy_ua }}e-6
let fb_dc = 0*real(frequency) + $fb_dc
let xf_dc = 0*real(frequency) + $xf_dc
let ra_dc = 0*real(frequency) + $ra_dc
let xr_dc = 0*real(frequency) + $xr_dc
wrdata gyrator_ac_{{ point.label }}.txt i(vfa) i(vfb) i(vrb) i(vra) i(vout) i(vcu) i(vct) iy fb_dc xf_dc ra_dc xr_dc
{% endfor %}
.endc
.end
