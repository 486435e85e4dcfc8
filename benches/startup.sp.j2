Robgyra start-up from en at both ends of the itune range
{% with itune=startup_points[0].itune_ua, bits=top_bits %}{% include "_top.j2" %}{% endwith %}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 9
{% for point in startup_points %}

* itune {{ point.itune_ua }} uA ({{ point.label }} end)
alter iitune dc = {{ point.itune_ua }}u
tran {{ top_step_ns }}n {{ startup_stop_us }}u 0 {{ top_step_ns }}n
wrdata startup_{{ point.label }}.txt v(out)
{% endfor %}
.endc
.end
