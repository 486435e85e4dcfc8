* Supply, read across 1 Ohm; itune is drawn from the sensed supply, so the supply current includes it
vsup supply 0 {vdd}
rsup supply vdd 1
vss vss 0 0
ven en 0 pwl(0 0 {{ top_en_us }}u 0 {{ top_en_edge_us }}u {vdd})
iitune vdd itune dc {{ itune }}u
{% for bit, value in bits %}
vtrim{{ bit }} trim{{ bit }} 0 dc {{ '{vdd}' if value else 0 }}
{% endfor %}
xdut en itune trim4 trim3 trim2 trim1 trim0 out vdd vss vco
cload out vss {{ top_load_ff }}f
.save v(out) v(supply) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
