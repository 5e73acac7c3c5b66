{% extends "bench_divider.spice.j2" %}
{% block analysis_name %}DC sweep of OUT and the code, DUMP at {{ "%g"|format(dump) }} V,{% endblock %}
{% block load %}
VOUT out 0 {{ out_sweep.start }}
{% endblock %}
{% block bits %}
* bits decoded from the code voltage; the offset keeps integer codes off the edges of floor()
VCODE code 0 0
{% for bit in bits %}
BD{{ bit }} d{{ bit }} 0 V = {{ corner.vdd }} * (floor((v(code) + {{ offset }}) / {{ 2 ** bit }}) - 2 * floor((v(code) + {{ offset }}) / {{ 2 ** (bit + 1) }}))
{% endfor %}
{% endblock %}
{% block control %}
* Steps of 1e-3 LSB ride on currents of 64 LSB, which the default reltol would blur.
option reltol=1e-6 vntol=1e-9 abstol=1e-15
save v(out) v(code) v(iin) i(vout) i(viin) i(vvdd)
dc VOUT {{ out_sweep.start }} {{ out_sweep.stop }} {{ out_sweep.step }} VCODE {{ code_sweep.start }} {{ code_sweep.stop }} {{ code_sweep.step }}
write sweep.raw
{% endblock %}
