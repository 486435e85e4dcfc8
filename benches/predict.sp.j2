Robgyra frequency at the nominal itune and code {{ top_code }}, for the prediction
{% with itune=predict_itune_ua, bits=top_bits %}{% include "_top.j2" %}{% endwith %}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 9
tran {{ top_step_ns }}n {{ predict_stop_us }}u 0 {{ top_step_ns }}n
wrdata predict.txt v(out)
.endc
.end
