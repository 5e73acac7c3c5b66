{% extends "bench_block.spice.j2" %}
{% block title %}linearity bench: DC sweep of the code from 0 to {{ full }}{% endblock %}
{% block bits %}

* bits at CMOS levels, decoded from the code voltage; the offset keeps whole codes off the edges of floor()
VCODE code 0 0
{% for bit in bits %}
BD{{ bit }} d{{ bit }} 0 V = {vdd} * (floor((v(code) + {{ offset }}) / {{ 2 ** bit }}) - 2 * floor((v(code) + {{ offset }}) / {{ 2 ** (bit + 1) }}))
{% endfor %}
{% endblock %}
{% block control %}
* Steps of 1e-3 LSB ride on currents of 64 LSB, which the default reltol would blur.
option reltol=1e-6 vntol=1e-9 abstol=1e-15 klu
dc VCODE 0 {{ full }} 1
set filetype=binary
write {{ raw }} v(code) v(iin) i(vout) i(viin) i(vvdd)
{% endblock %}
