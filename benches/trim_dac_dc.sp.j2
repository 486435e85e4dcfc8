Robgyra trim DAC DC transfer
* Supply and controls
vdd vdd 0 {vdd}
vss vss 0 0
iitune 0 itune dc {{ trim_dac_points[1].itune_ua }}u
{% for bit in range(trim_dac_bits - 1, -1, -1) %}
vtrim{{ bit }} trim{{ bit }} 0 dc 0
{% endfor %}
ven en 0 dc {vdd}

* Gyrator iy load: the iy reference diode of each OTA, behind an ammeter
viy iy load dc 0
{% for index in range(1, trim_dac_load.count + 1) %}
xload{{ index }} load load vss vss {{ trim_dac_load.model }} L={{ trim_dac_load.l }} W={{ trim_dac_load.w }} nf=1
{% endfor %}

xdut itune {% for bit in range(trim_dac_bits - 1, -1, -1) %}trim{{ bit }} {% endfor %}en iy vdd vss trim_dac

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12

* Take the logic high from the supply
op
set high = "$&v(vdd)"

* Table of every code at each itune point, then en low
setplot new
set table = $curplot
let row = vector({{ trim_dac_rows }})
let itune = vector({{ trim_dac_rows }})
let code = vector({{ trim_dac_rows }})
let en = vector({{ trim_dac_rows }})
let iy = vector({{ trim_dac_rows }})
let idd = vector({{ trim_dac_rows }})
let index = 0
{% for point in trim_dac_points %}

* itune = {{ point.itune_ua }} uA ({{ point.label }})
alter iitune dc = {{ point.itune_ua }}u
let value = 0
while value < {{ trim_dac_codes }}
{% for bit in range(trim_dac_bits) %}
  if floor(value / {{ 2 ** bit }}) % 2 = 1
    alter vtrim{{ bit }} dc = $high
  else
    alter vtrim{{ bit }} dc = 0
  end
{% endfor %}
  op
  set measured = "$&i(viy)"
  set drawn = "$&i(vdd)"
  setplot $table
  let itune[index] = {{ point.itune_ua }}e-6
  let code[index] = value
  let en[index] = 1
  let iy[index] = $measured
  let idd[index] = -($drawn)
  let index = index + 1
  let value = value + 1
end
{% endfor %}

* en low at the largest itune and the top code
alter ven dc = 0
op
set measured = "$&i(viy)"
set drawn = "$&i(vdd)"
setplot $table
let itune[index] = {{ trim_dac_points[-1].itune_ua }}e-6
let code[index] = {{ trim_dac_codes - 1 }}
let en[index] = 0
let iy[index] = $measured
let idd[index] = -($drawn)
wrdata trim_dac_dc.txt itune code en iy idd
.endc
.end
