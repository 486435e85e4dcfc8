Robgyra bias block from en, supply steps and agc
* Supply steps of 5 % around the corner's vdd, en, and agc falling at the end
* The supply current is read across 10 Ohm, because the current of a source jumps between time steps
vsup supply 0 pwl(0 {vdd} {{ t.nominal }}u {vdd} {{ t.nominal_ramp }}u {vdd*1.05} {{ t.high }}u {vdd*1.05} {{ t.high_ramp }}u {vdd*0.95} {{ t.low }}u {vdd*0.95} {{ t.low_ramp }}u {vdd})
rsup supply vdd 10
vss vss 0 0
ven en 0 pwl(0 0 {{ t.en }}u 0 {{ t.en_edge }}u {vdd})
vagc agc 0 pwl(0 {vdd} {{ t.agc }}u {vdd} {{ t.agc_edge }}u 0)
xdut en agc ix ix1 iy1 ilim vcp vcn vcm vkick vamp vdd vss bias

* Loads: the ix diodes of the four gyrator OTAs, and a1's ix and iy diodes, each behind 1 kOhm
rsix ix lix 1k
{% for index in range(1, bias_gyrator_otas + 1) %}
xlix{{ index }} lix lix vss vss {{ bias_load.tail.model }} L={{ bias_load.tail.l }} W={{ bias_load.tail.w }} nf=1
{% endfor %}
rsix1 ix1 lix1 1k
xlixa lix1 lix1 vss vss {{ bias_load.tail.model }} L={{ bias_load.tail.l }} W={{ bias_load.tail.w }} nf=1
rsiy1 iy1 liy1 1k
xliy1 liy1 liy1 vss vss {{ bias_load.ytail.model }} L={{ bias_load.ytail.l }} W={{ bias_load.ytail.w }} nf=1
rsilim ilim lilim 1k
xlilim lilim lilim vss vss {{ bias_load.tail.model }} L={{ bias_load.tail.l }} W={{ bias_load.tail.w }} nf=1

* One cascode finger of the OTA on each replica, at its design current, from a supply of its own
vchk chk 0 {vdd}
xcn chk vcn sn vss sky130_fd_pr__nfet_01v8 L={{ bias_load.cascode_n.l }} W={{ bias_load.cascode_n.w }} nf=1
isn sn 0 {{ bias_load.cascode_n.ua }}u
icp chk sp {{ bias_load.cascode_p.ua }}u
xcp 0 vcp sp chk sky130_fd_pr__pfet_01v8 L={{ bias_load.cascode_p.l }} W={{ bias_load.cascode_p.w }} nf=1

* The R split that sets node a, and one RE unit at the design RE*IX
xra chk aref vss sky130_fd_pr__res_xhigh_po_0p69 L={{ bias_top_length_um }} mult=1
xrb aref vss vss sky130_fd_pr__res_xhigh_po_0p69 L={{ bias_bottom_length_um }} mult=1
vre re 0 dc {{ bias_vref_v }}
xre re 0 vss sky130_fd_pr__res_xhigh_po_0p69 L={{ bias_re_length_um }} mult=1

* A second block that starts at 95 % of vdd
vlow vdl 0 {vdd*0.95}
venl enl 0 pwl(0 0 {{ t.en }}u 0 {{ t.en_edge }}u {vdd*0.95})
xlow enl vdl lowix lowix1 lowiy1 lowilim lowvcp lowvcn lowvcm lowkick lowamp vdl vss bias
rslow lowix llow 1k
{% for index in range(1, bias_gyrator_otas + 1) %}
xllow{{ index }} llow llow vss vss {{ bias_load.tail.model }} L={{ bias_load.tail.l }} W={{ bias_load.tail.w }} nf=1
{% endfor %}
xllowa lowix1 lowix1 vss vss {{ bias_load.tail.model }} L={{ bias_load.tail.l }} W={{ bias_load.tail.w }} nf=1
xlliy1 lowiy1 lowiy1 vss vss {{ bias_load.ytail.model }} L={{ bias_load.ytail.l }} W={{ bias_load.ytail.w }} nf=1
xllim lowilim lowilim vss vss {{ bias_load.tail.model }} L={{ bias_load.tail.l }} W={{ bias_load.tail.w }} nf=1

.control
set wr_singlescale
set wr_vecnames
set numdgt = 9
tran 1n {{ t.stop }}u 0 2n
linearize
let i_ix = v(ix,lix)/1k
let i_ix1 = v(ix1,lix1)/1k
let i_iy1 = v(iy1,liy1)/1k
let i_ilim = v(ilim,lilim)/1k
let v_vcm = v(vcm)
let v_aref = v(aref)
let v_kick = v(vkick)
let v_amp = v(vamp)
let drop_n = v(sn)
let drop_p = v(vdd) - v(sp)
let i_dd = v(supply,vdd)/10
let i_re = -i(vre)
let v_dd = v(vdd)
let i_ix_low = v(lowix,llow)/1k
wrdata {{ table }} i_ix i_ix1 i_iy1 i_ilim v_vcm v_aref v_kick v_amp drop_n drop_p i_dd i_re v_dd i_ix_low
.endc
.end
