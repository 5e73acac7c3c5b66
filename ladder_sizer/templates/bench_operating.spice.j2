{% extends "bench_linearity.spice.j2" %}
{% block title %}bias bench: operating points at codes {{ codes|join(" and ") }}{% endblock %}
{% block control %}
* the linearity bench's tolerances and gmin steps
option reltol=1e-6 vntol=1e-9 abstol=1e-15 gminfactor=3
{% if saved %}
save all {{ saved|join(" ") }}
{% endif %}
dc VCODE {{ codes[0] }} {{ codes[-1] }} {{ codes[-1] - codes[0] }}
set filetype=binary
write {{ raw }} {{ vectors|join(" ") }}
{% endblock %}
