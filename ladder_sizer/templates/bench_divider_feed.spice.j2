{% if ideal_feed %}
{% if polarity == "n" %}
IFEED fed 0 {{ "%.6e"|format(iin) }}
{% else %}
IFEED vdd fed {{ "%.6e"|format(iin) }}
{% endif %}
{% elif polarity == "n" %}
IFEED vdd feed {{ "%.6e"|format(iin) }}
XMF1 feed feed 0 0 {{ feed.model }} {{ feed.device.spice() }}
XMF2 fed feed 0 0 {{ feed.model }} {{ feed.device.spice() }}
{% else %}
IFEED feed 0 {{ "%.6e"|format(iin) }}
XMF1 feed feed vdd vdd {{ feed.model }} {{ feed.device.spice() }}
XMF2 fed feed vdd vdd {{ feed.model }} {{ feed.device.spice() }}
{% endif %}
