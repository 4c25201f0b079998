* mismatch sample of sg13_hv_nmos and sg13_hv_pmos unit devices, {{ count }} of each size, seed {{ seed }}, rendered by hulq.pelgrom from benches/pelgrom.sp.j2
.lib cornerMOShv.lib {{ section }}
.temp {{ temperature }}
.option seed={{ seed }}

* source and bulk at ground; the pmos gate and drain are driven negative
vgn gn 0 {{ "%g" % gates[0] }}
vdn dn 0 {{ "%g" % drain }}
vgp gp 0 {{ "%g" % -gates[0] }}
vdp dp 0 {{ "%g" % -drain }}

* the kit draws delvto, factuo, w and l for every instance on its own; mm_ok=0 turns the draws
* off, so each size has one reference device with the nominal current and gm
{% for group in groups %}
x{{ group.name }}_ref {{ group.nodes }} {{ group.device }} w={{ "%g" % group.width }}u l={{ "%g" % group.length }}u ng=1 mm_ok=0
{% for index in range(count) %}
x{{ group.name }}_{{ index }} {{ group.nodes }} {{ group.device }} w={{ "%g" % group.width }}u l={{ "%g" % group.length }}u ng=1
{% endfor %}
{% endfor %}

{% macro figures(bias) %}
{% for group in groups %}
{% set reference = "@n.x%s_ref.n%s" % (group.name, group.device) %}
let {{ group.name }}_ref_id_{{ bias }} = abs({{ reference }}[ids])
let {{ group.name }}_ref_gm_{{ bias }} = {{ reference }}[gm]
print {{ group.name }}_ref_id_{{ bias }} {{ group.name }}_ref_gm_{{ bias }}
{% for index in range(count) %}
let {{ group.name }}_{{ index }}_id_{{ bias }} = abs(@n.x{{ group.name }}_{{ index }}.n{{ group.device }}[ids])
print {{ group.name }}_{{ index }}_id_{{ bias }}
{% endfor %}
{% endfor %}
{% endmacro %}
.control
op
{{ figures("low") }}
{% for group in groups %}
{% for index in range(count) %}
{% set device = "@n.x%s_%d.n%s" % (group.name, index, group.device) %}
let {{ group.name }}_{{ index }}_delvto = {{ device }}[delvto]
let {{ group.name }}_{{ index }}_factuo = {{ device }}[factuo]
print {{ group.name }}_{{ index }}_delvto {{ group.name }}_{{ index }}_factuo
{% endfor %}
{% endfor %}

alter vgn dc = {{ "%g" % gates[1] }}
alter vgp dc = {{ "%g" % -gates[1] }}
op
{{ figures("high") }}
.endc
.end
