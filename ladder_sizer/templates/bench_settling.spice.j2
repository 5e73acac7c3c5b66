{% extends "bench_block.spice.j2" %}
{% block title %}settling bench: code steps from 0 to {{ full }} and back{% endblock %}
{% block out %}
* OUT read by a diode-connected mirror input with {{ "%g"|format(cap * 1e12) }} pF, I_OUT on a 0 V source at the pin
VOUT out read 0
CREAD read 0 {{ "%g"|format(cap) }}
{% if polarity == "n" %}
XMR read read vdd vdd {{ reader.model }} {{ reader.device.spice() }}
{% else %}
XMR read read 0 0 {{ reader.model }} {{ reader.device.spice() }}
{% endif %}

* DUMP on its own source
{% endblock %}
{% block bits %}

* bits at CMOS levels, every one rising at the first edge and falling at the second
{% for bit in bits %}
VD{{ bit }} d{{ bit }} 0 PWL(0 0 {{ "%g"|format(edges[0]) }} 0 {{ "%g"|format(edges[0] + rise) }} {vdd} {{ "%g"|format(edges[1]) }} {vdd} {{ "%g"|format(edges[1] + rise) }} 0)
{% endfor %}
{% endblock %}
{% block control %}
* Gear integration, because with the trapezoidal rule I_OUT rang to the end of
* both segments at tt 27 C. The band is 0.5 LSB (78 nA at 10 uA), so reltol is
* 1e-4, 1 nA at full scale.
option method=gear reltol=1e-4
tran {{ "%g"|format(print_step) }} {{ "%g"|format(stop) }} 0 {{ "%g"|format(max_step) }}
set filetype=binary
write {{ raw }} {{ vectors|join(" ") }}
{% endblock %}
