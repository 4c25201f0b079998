* gm/ID sweep of {{ device }}, {{ section }}, {{ temperature }} C, L = {{ length }} um, rendered by hulq.gmid from benches/gmid.sp.j2
.lib cornerMOShv.lib {{ section }}
.temp {{ temperature }}

* source at ground; for a pmos every bias is negated and bulk sits above the source
vg g 0 0
vd d 0 0
vb b 0 0

* each finger width as one finger and as two, because the overlap and junction capacitances
* of a device are not proportional to its finger count
{% for width in widths %}
x{{ loop.index0 }}a d g 0 b {{ device }} w={{ "%g" % width }}u l={{ length }}u ng=1
x{{ loop.index0 }}b d g 0 b {{ device }} w={{ "%g" % (2 * width) }}u l={{ length }}u ng=2
{% endfor %}

{#- psp reports the gate capacitances without the overlaps, which are added back; its gate-bulk
    overlap is given for one finger. the last column is the drain's transcapacitance, cdg less
    cgd, by which the drain takes more charge from the gate than the gate from the drain #}
{% macro columns(index) -%}
{%- set one = "@n.x%da.n%s" % (index, device) -%}
{%- set two = "@n.x%db.n%s" % (index, device) -%}
{{ one }}[ids] {{ one }}[gm] {{ one }}[gmb] {{ one }}[gds] {{ one }}[vdss] {{ gate(one, 1) }} {{ one }}[cbd] {{ one }}[cjd] {{ gate(two, 2) }} {{ two }}[cjd] {{ one }}[cdg]-{{ one }}[cgd]
{%- endmacro %}
{% macro gate(op, fingers) -%}
{{ op }}[cgg]+{{ op }}[cgsol]+{{ op }}[cgdol]+{{ fingers }}*{{ op }}[lp_cgbov] {{ op }}[cgd]+{{ op }}[cgdol] {{ op }}[cgs]+{{ op }}[cgsol]
{%- endmacro %}
{% macro saved(index) -%}
{% for suffix in ("a", "b") %}
{%- set op = "@n.x%d%s.n%s" % (index, suffix, device) -%}
{% for name in ["ids", "gm", "gmb", "gds", "vdss", "cgg", "cgsol", "cgdol", "lp_cgbov", "cgd", "cgs", "cbd", "cjd", "cdg"] %} {{ op }}[{{ name }}]{% endfor %}
{% endfor %}
{%- endmacro %}

.control
save v(d) v(b){% for width in widths %}{{ saved(loop.index0) }}{% endfor %}

set wr_singlescale
set appendwrite
{% for vsb in vsb_values %}
alter vb dc = {{ "%g" % (-sign * vsb) }}
{% for vds in vds_values %}
alter vd dc = {{ "%g" % (sign * vds) }}
dc vg 0 {{ "%g" % (sign * vgs_max) }} {{ "%g" % (sign * vgs_step) }}
wrdata {{ output }} v(d) v(b){% for width in widths %} {{ columns(loop.index0) }}{% endfor %}

destroy all
{% endfor %}
{% endfor %}
let sweeps = {{ vsb_values | length * vds_values | length }}
print sweeps
.endc
.end
