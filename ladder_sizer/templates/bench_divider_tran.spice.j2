{% extends "bench_divider.spice.j2" %}
{% block analysis_name %}code steps 0 to {{ full }} and back, DUMP at {{ "%g"|format(dump) }} V,{% endblock %}
{% block load %}

* OUT read by a diode-connected mirror input, each side on an ammeter
VOUT out read 0
CREAD read 0 {{ "%.6e"|format(cap) }}
{% if polarity == "n" %}
VMIR vdd mirs 0
XMR read read mirs mirs {{ reader.model }} {{ reader.device.spice() }}
{% else %}
VMIR mirs 0 0
XMR read read mirs mirs {{ reader.model }} {{ reader.device.spice() }}
{% endif %}
{% endblock %}
{% block bits %}
* every bit rises at the first edge and falls at the second
{% for bit in bits %}
VD{{ bit }} d{{ bit }} 0 PWL(0 0 {{ "%.6e"|format(edges[0]) }} 0 {{ "%.6e"|format(edges[0] + rise) }} {{ corner.vdd }} {{ "%.6e"|format(edges[1]) }} {{ corner.vdd }} {{ "%.6e"|format(edges[1] + rise) }} 0)
{% endfor %}
{% endblock %}
{% block control %}
* Trapezoidal integration rings on the capacitor currents from sample to sample, so use gear.
option reltol=1e-4 method=gear
save v(out) i(vout) i(vmir) v(d0)
tran {{ "%.6e"|format(max_step) }} {{ "%.6e"|format(stop) }} 0 {{ "%.6e"|format(max_step) }}
write tran.raw
{% endblock %}
