{% extends "bench_block.spice.j2" %}
{% block title %}compliance bench: DC sweeps of OUT from {{ coarse.start }} to {{ coarse.stop }} V at every code from 0 to {{ full }}{% endblock %}
{% block bits %}
{% include "bench_code_bits.spice.j2" %}
{% endblock %}
{% block control %}
* ngspice's default tolerances, 1 fS from every node to ground (doc/linearity.rst),
* and gmin stepping in factors of 3 in place of 10. Tolerances of reltol=1e-6,
* vntol=1e-9 and abstol=1e-15 moved no spread by more than 2.3e-4 LSB (tt 27 C,
* tt 85 C). With factors of 10, gmin and source stepping failed at one code change
* in 1 to 3 of every 51 runs (11 corners and 40 samples), and ngspice's transient
* op then left that code 0.02 to 0.05 LSB off, and once (tt 85 C) left the bias
* line VB3 at 0.5 V in place of 0.39 V and code 28 0.56 LSB off for eight points.
* The post script fails a run whose log shows a transient op.
set num_threads=1
option gshunt=1e-15 gminfactor=3
set filetype=binary

* One sweep of OUT for each code, gathered into one plot. The first point of each
* is solved by gmin stepping after the code change, and it sits within 2.2e-4 LSB
* of the same point reached by a step from above it (tt 27 C, ss 0 C, ss 85 C,
* ff 85 C), so the sweep has no lead-in point.
setplot new
set sweeps = $curplot
{% for name in gathered %}
let {{ name }} = vector({{ (full + 1) * coarse.points }})
{% endfor %}
let code = 0
while code <= {{ full }}
  alter VCODE dc = $&code
  dc VOUT {{ coarse.start }} {{ coarse.stop }} {{ coarse.step }}
  set sweep = $curplot
  setplot $sweeps
  let point = 0
  while point < {{ coarse.points }}
    let row = code * {{ coarse.points }} + point
{% for name, vector in gathered.items() %}
    let {{ name }}[row] = {$sweep}.{{ vector }}[point]
{% endfor %}
    let point = point + 1
  end
  destroy $sweep
  let code = code + 1
end
write {{ raw }} {{ gathered|join(" ") }}
{% endblock %}
