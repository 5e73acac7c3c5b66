{#- One sentence a line for each miss of the headroom study. #}
{% for miss in misses %}
{% set f = miss.figures %}
{% if miss.kind == "change" %}
{{ miss.where }}: I_OUT at code {{ f.code }} moves by {{ "%.3f"|format(f.spread) }} LSB as OUT goes over the window, against a budget of {{ f.budget }} LSB.
{% elif miss.kind == "linearity" %}
{{ miss.where }}: {{ f.label }} reaches {{ lsb(f.value) }} LSB at code {{ f.code }} with OUT at {{ "%g"|format(f.out_v) }} V, against a budget of {{ f.budget }} LSB (over it at {{ f.over }} of {{ f.points }} OUT points).
{% elif miss.kind == "prediction" %}
{{ miss.where }}: the compliance voltage is {{ "%.3f"|format(f.volts) }} V from the rail, {{ "%+.1f"|format(f.error) }} % off the prediction, outside the band of {{ "%g"|format(f.band) }} %.
{% elif miss.kind == "input" %}
{{ miss.where }}: the input node comes within {{ "%.1f"|format(f.margin * 1000) }} mV of the rail, less than {{ "%g"|format(f.saturation) }} U_T ({{ "%.1f"|format(f.limit * 1000) }} mV), so the feeding mirror leaves saturation and its error is part of this corner's figures.
{% elif miss.kind == "settle" and f.seconds == inf %}
{{ miss.where }}: I_OUT has not settled {{ "%g"|format(f.trusted * 1e6) }} us after the step {{ f.step }}, against a budget of {{ "%g"|format(f.budget * 1e6) }} us.
{% elif miss.kind == "settle" %}
{{ miss.where }}: I_OUT settles {{ "%.3f"|format(f.seconds * 1e6) }} us after the step {{ f.step }}, against a budget of {{ "%g"|format(f.budget * 1e6) }} us.
{% endif %}
{% endfor %}
