Robgyra at {{ top_target_mhz }} MHz with the code found at 27 C and itune set at the corner's temperature
{% with itune=predict_itune_ua, bits=top_bits %}{% include "_top.j2" %}{% endwith %}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 9
set owntemp = $temp
op
set vhigh = "$&v(vdd)"

* Code {{ top_code }} at 27 C gives the code for the process
option temp=27
tran {{ top_step_ns }}n {{ predict_stop_us }}u 0 {{ top_step_ns }}n
{% with settle_from=trim_settle_us, stop=predict_stop_us %}{% include "_period.j2" %}{% endwith %}
let code = {{ top_code }}
if fmeasured > 0
  let code = floor(({{ top_n0 }} + {{ top_code }})*{{ top_target_mhz }}e6/fmeasured - {{ top_n0 }} + 0.5)
end
if code < 0
  let code = 0
end
if code > {{ top_codes - 1 }}
  let code = {{ top_codes - 1 }}
end
{% include "_search.j2" %}

* That code at the corner's own temperature, and itune scaled to {{ top_target_mhz }} MHz
option temp=$owntemp
tran {{ top_step_ns }}n {{ nominal_stop_us }}u 0 {{ top_step_ns }}n
{% with settle_from=trim_settle_us, stop=nominal_stop_us %}{% include "_period.j2" %}{% endwith %}
let itune = {{ predict_itune_ua }}e-6
if fmeasured > 0
  let itune = itune*{{ top_target_mhz }}e6/fmeasured
end
alter iitune dc = $&itune
set itune_value = "$&itune"
tran {{ top_step_ns }}n {{ nominal_stop_us }}u 0 {{ top_step_ns }}n
let idd = v(supply,vdd)/1
let itune_set = idd*0 + $itune_value
wrdata run20.txt v(out) idd itune_set v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
