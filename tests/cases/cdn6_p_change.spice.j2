cdn6_p I(OUT) and the channel current of its devices on OUT at two OUT voltages, {{ corner.name }}, rendered by tests/test_stack.py
.lib {{ library }} mos_{{ corner.process }}
.include {{ netlist }}
.temp {{ corner.temp }}

VSUP vdd 0 {{ corner.vdd }}
VDUMP dump 0 {{ "%.6g"|format(dump) }}
VOUT out 0 {{ "%.6g"|format(out_volts[0]) }}
{% for code in codes %}

* code {{ code }}, with its own bias generator, an ideal input and an ammeter on OUT
IFEED{{ code }} vdd iin{{ code }} {{ "%.6e"|format(iin) }}
IREF{{ code }} 0 iref{{ code }} {{ "%.6e"|format(iref) }}
VOUT{{ code }} out{{ code }} out 0
{% for bit in bits %}
VD{{ code }}_{{ bit }} d{{ code }}_{{ bit }} 0 {{ corner.vdd if code // 2 ** bit % 2 else 0 }}
{% endfor %}
XCODE{{ code }} iin{{ code }} out{{ code }} dump iref{{ code }} {% for bit in bits|reverse %}d{{ code }}_{{ bit }} {% endfor %}vdd 0 cdn6_p
{% endfor %}

.control
set num_threads=1
set filetype=binary
* changes of 1e-3 LSB ride on currents of 64 LSB
option reltol=1e-6 vntol=1e-9 abstol=1e-15
save v(out){% for code in codes %} i(vout{{ code }}){% endfor %}

{% for code in codes %}
save{% for top in tops %} @n.xcode{{ code }}.{{ top }}.nsg13_lv_pmos[ids]{% endfor %}

{% endfor %}
dc VOUT {{ "%.6g"|format(out_volts[0]) }} {{ "%.6g"|format(out_volts[1]) }} {{ "%.6g"|format(out_volts[1] - out_volts[0]) }}
write change.raw
echo {{ marker }}
quit
.endc
.end
