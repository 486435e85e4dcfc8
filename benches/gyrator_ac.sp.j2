Robgyra gyrator two-port
* Supply and common mode
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 dc {{ vcm }}

* IX from VREF across a copy of RE, a quarter of it into each OTA's reference
vref vref 0 dc {{ vref_v }}
xrx vref rxs vss {{ re_model }} L={{ re_length }} mult=1
vrx rxs 0 dc 0
fixg vdd ixg vrx 1
fixo vdd ixo vrx 0.25
iiyg vdd iyg dc {{ gyrator_points[0].gyrator_ua }}u
iiyo vdd iyo dc {{ gyrator_points[0].iy_ua / 4 }}u
{{ cascode_bias }}

* One gyrator, driven at a and then at b, so that both columns of Y come from the same devices
xg a b vcm ixg iyg vcp vcn vdd vss gyrator

* Port a: drive and ammeter on the DC level that the servo sets
vfa a aset dc 0 ac 1

* Hold b at vcm at DC by moving the DC level of a, as the amplifier does in the oscillator.
* The gyrator is a DC short with the OTAs' offsets in series, so a resistor on b cannot hold it.
* The integrator's 1 F puts its pole far below the sweep. The level of a stays within 0.25 V
* of vcm, the OTA's input range, because an unbounded servo drove a past the rails in a
* mismatch sample and held a state in which the gyrator no longer worked.
gservo 0 hold vcm b 1
rservo hold vcm 10k
cservo hold 0 1
bservo aset 0 v = {{ vcm }} + 0.25*tanh((v(hold) - {{ vcm }})/0.25)

* Port b: ammeter, then the drive on a 1 F capacitor, which leaves b without a DC path
vfb bs b dc 0
vrb bs bc dc 0 ac 0
cfb bc 0 1

* Start the DC solution of b, x and the servo at vcm
* The gyrator's DC loop also has a state with an OTA output at a rail, which the solver can otherwise land in.
.nodeset v(b)={{ vcm }} v(xg.x)={{ vcm }} v(hold)={{ vcm }}

* One OTA alone for Gm
voin oin 0 dc {{ vcm }} ac 1
vout oout 0 dc {{ vcm }}
xota oin vcm oout ixo iyo vcp vcn vdd vss ota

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
alter iiyg dc = {{ point.gyrator_ua }}u
alter iiyo dc = {{ point.iy_ua / 4 }}u

* Keep the DC of the ports and of x
op
set a_dc = $&v(a)
set b_dc = $&v(b)
set x_dc = $&v(xg.x)

* Drive a with b at AC ground
alter @vfa[acmag] = 1
alter @vrb[acmag] = 0
ac lin 159 1meg 80meg
set drive_a = $curplot

* Drive b with a at AC ground
alter @vfa[acmag] = 0
alter @vrb[acmag] = 1
ac lin 159 1meg 80meg
let y11 = -{$drive_a}.i(vfa)
let y21 = {$drive_a}.i(vfb)
let y12 = -i(vfa)
let y22 = i(vfb)
let iy = 0*real(frequency) + {{ point.iy_ua }}e-6
let a_dc = 0*real(frequency) + $a_dc
let b_dc = 0*real(frequency) + $b_dc
let x_dc = 0*real(frequency) + $x_dc
wrdata gyrator_ac_{{ point.label }}.txt y11 y21 y12 y22 i(vout) i(vcu) i(vct) iy b_dc x_dc a_dc
{% endfor %}
.endc
.end
