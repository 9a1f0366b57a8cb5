* inv_buf driving the gate network of the Cvar MSB: {{ branches }} branches of Rbias, Cbias and switch gate
.include {{ header }}
.include {{ netlist }}

vdd vdd 0 dc {vdd}
va a 0 pwl(0 0 {{ rise_at }} 0 {{ rise_at + edge }} {vdd} {{ fall_at }} {vdd} {{ fall_at + edge }} 0)
xdut a y vdd 0 {{ cell }}
{% for branch in range(branches) %}
xr{{ branch }} y g{{ branch }} 0 rppd w={{ rbias_width }}u l={{ rbias_length }}u b=0
{%- for unit in range(cbias_units) %}
xc{{ branch }}_{{ unit }} g{{ branch }} 0 cap_cmim w={{ cbias_side }}u l={{ cbias_side }}u
{%- endfor %}
xsw{{ branch }} 0 g{{ branch }} 0 0 sg13_lv_nmos w={{ switch_width }}u l=0.13u ng={{ switch_fingers }}
{% endfor %}
.control
tran {{ step }} {{ stop }}
let half = v(vdd)[0] / 2
meas tran rise_s trig v(a) val=$&half rise=1 targ v(g0) val=$&half rise=1
meas tran fall_s trig v(a) val=$&half fall=1 targ v(g0) val=$&half fall=1
meas tran out_rise_s trig v(a) val=$&half rise=1 targ v(y) val=$&half rise=1
meas tran out_fall_s trig v(a) val=$&half fall=1 targ v(y) val=$&half fall=1
print rise_s fall_s out_rise_s out_fall_s
.endc
.end
