* cap_cmim plates, {{ section }}, {{ temperature }} C, rendered by hulq.gmid from benches/cmim.sp.j2
.lib cornerCAP.lib {{ section }}
.temp {{ temperature }}

* each plate is driven through its own sense source, and its capacitance is read from the
* imaginary part of that current at {{ frequency }} hz
vtop top 0 dc 0 ac 1
{% for width in widths %}
{% set row = loop.index0 %}
{% for length in lengths %}
vsense{{ row }}_{{ loop.index0 }} top t{{ row }}_{{ loop.index0 }} 0
xc{{ row }}_{{ loop.index0 }} t{{ row }}_{{ loop.index0 }} 0 cap_cmim w={{ "%g" % width }}u l={{ "%g" % length }}u
{% endfor %}
{% endfor %}

.control
ac lin 1 {{ frequency }} {{ frequency }}
{% for width in widths %}
{% set row = loop.index0 %}
{% for length in lengths %}
let c{{ row }}_{{ loop.index0 }} = imag(i(vsense{{ row }}_{{ loop.index0 }})) / (2 * pi * {{ frequency }})
print c{{ row }}_{{ loop.index0 }}
{% endfor %}
{% endfor %}
let sweeps = 1
print sweeps
.endc
.end
