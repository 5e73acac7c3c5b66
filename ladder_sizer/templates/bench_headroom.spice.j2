{% extends "bench_compliance.spice.j2" %}
{% block title %}headroom bench: DC sweeps of OUT from {{ coarse.start }} to {{ coarse.stop }} V at every code, and to {{ fine.stop }} V at codes 0, {{ full }} and the {{ worst|length }} that move most{% endblock %}
{% block control %}
{{ super() }}
* spread of I_OUT over the sweep at each code
let spread = vector({{ full + 1 }})
let code = 0
while code <= {{ full }}
  let first = code * {{ coarse.points }}
  let part = out_a[first, first + {{ coarse.points - 1 }}]
  let spread[code] = vecmax(part) - vecmin(part)
  let code = code + 1
end

* the {{ worst|length }} codes from 1 to {{ full - 1 }} that spread most, the lower code first in a tie
let taken = vector({{ full + 1 }}) * 0
let slot = 1
while slot <= {{ worst|length }}
  let most = -1
  let code = 1
  while code < {{ full }}
    if taken[code] = 0
      if spread[code] > most
        let most = spread[code]
        let best = code
      end
    end
    let code = code + 1
  end
  let taken[best] = 1
  set worst{$&slot} = "$&best"
  let slot = slot + 1
end
echo worst codes{% for sweep in worst %} {{ sweep.code }}{% endfor %}


* OUT from {{ fine.start }} V down to {{ fine.stop }} V in {{ fine.step_mv }} mV steps at each chosen code
{% for sweep in fine_sweeps %}
alter VCODE dc = {{ sweep.code }}
dc VOUT {{ fine.start }} {{ fine.stop }} {{ fine.step }}
write {{ sweep.raw }} {{ vectors|join(" ") }}
{% endfor %}
{% endblock %}
