
* bits at CMOS levels, decoded from the code voltage; the offset keeps whole codes off the edges of floor()
VCODE code 0 0
{% for bit in bits %}
BD{{ bit }} d{{ bit }} 0 V = {vdd} * (floor((v(code) + {{ offset }}) / {{ 2 ** bit }}) - 2 * floor((v(code) + {{ offset }}) / {{ 2 ** (bit + 1) }}))
{% endfor %}
