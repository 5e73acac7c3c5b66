{% extends "bench_block.spice.j2" %}
{% block title %}linearity bench: DC sweep of the code from 0 to {{ full }}{% endblock %}
{% block bits %}
{% include "bench_code_bits.spice.j2" %}
{% endblock %}
{% block control %}
* Each code twice, from half a code early; the post reads the whole codes. The
* chains of the deselected side float on femtoamperes, and at the default abstol
* Newton's method stopped with them unsettled and a code 0.02 LSB off. Where gmin
* stepping fails on the jump to a lead-in point, the second solve settles what the
* transient fallback left. Gmin stepped by 3 rather than 10 fails less often, and
* it settled the one run in which the second solve had kept a false state.
option reltol=1e-6 vntol=1e-9 abstol=1e-15 gminfactor=3
dc VCODE {{ -lead_in }} {{ full }} {{ lead_in }}
set filetype=binary
write {{ raw }} v(code) v(iin) i(vout) i(viin) i(vvdd)
{% endblock %}
