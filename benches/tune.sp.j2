Robgyra tuning sweep at code {{ top_code }}
{% with itune=tune_points[0].itune_ua, bits=top_bits %}{% include "_top.j2" %}{% endwith %}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 9
{% for point in tune_points %}

* itune {{ point.itune_ua }} uA, settling plus 8 periods of the slowest corner
alter iitune dc = {{ point.itune_ua }}u
tran {{ top_step_ns }}n {{ point.stop_us }}u 0 {{ top_step_ns }}n
wrdata tune_{{ point.index }}.txt v(out)
{% endfor %}
.endc
.end
