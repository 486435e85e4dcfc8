Robgyra trim search for {{ top_target_mhz }} MHz at the nominal itune
{% with itune=predict_itune_ua, bits=top_bits %}{% include "_top.j2" %}{% endwith %}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 9
op
set vhigh = "$&v(vdd)"

* Code {{ top_code }} first, then the code that the proportional law calls for and its two neighbours
tran {{ top_step_ns }}n {{ predict_stop_us }}u 0 {{ top_step_ns }}n
wrdata trim_0.txt v(out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
{% with settle_from=trim_settle_us, stop=predict_stop_us %}{% include "_period.j2" %}{% endwith %}
let code = {{ top_code }}
if fmeasured > 0
  let code = floor(({{ top_n0 }} + {{ top_code }})*{{ top_target_mhz }}e6/fmeasured - {{ top_n0 }} + 0.5)
end
if code < 1
  let code = 1
end
if code > {{ top_codes - 2 }}
  let code = {{ top_codes - 2 }}
end
set centre = "$&code"
{% for step in (-1, 0, 1) %}

let code = $centre + {{ step }}
{% include "_search.j2" %}
tran {{ top_step_ns }}n {{ nominal_stop_us }}u 0 {{ top_step_ns }}n
wrdata trim_{{ loop.index }}.txt v(out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
{% endfor %}
.endc
.end
