* rppd strips, {{ section }}, {{ temperature }} C, rendered by hulq.gmid from benches/rppd.sp.j2
.lib cornerRES.lib {{ section }}
.temp {{ temperature }}

* 0.3 v across each strip, near the drop of the cascode bias resistor
vtop top 0 0.3
{% for width in widths %}
{% set row = loop.index0 %}
{% for length in lengths %}
vsense{{ row }}_{{ loop.index0 }} top t{{ row }}_{{ loop.index0 }} 0
xr{{ row }}_{{ loop.index0 }} t{{ row }}_{{ loop.index0 }} 0 0 rppd w={{ "%g" % width }}u l={{ "%g" % length }}u
{% endfor %}
{% endfor %}

.control
op
{% for width in widths %}
{% set row = loop.index0 %}
{% for length in lengths %}
let r{{ row }}_{{ loop.index0 }} = 0.3 / i(vsense{{ row }}_{{ loop.index0 }})
print r{{ row }}_{{ loop.index0 }}
{% endfor %}
{% endfor %}
let sweeps = 1
print sweeps
.endc
.end
