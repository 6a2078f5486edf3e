* lookup table sweep: {{ job.device }} at {{ job.corner }}, {{ job.temperature }} C
* Written by arcgm lut; edit the template, not this file.
.lib "{{ library }}" {{ job.corner }}
.temp {{ job.temperature }}

vg g 0 0
vd d 0 0
vb b 0 0
{% for length in lengths %}
x{{ loop.index0 }} d g 0 b {{ job.kit_model }} w={{ width }} l={{ length }} nf=1
{%- endfor %}

.control
set filetype=binary
set appendwrite
save v(g) v(d) v(b)
{%- for length in lengths %}
{%- set index = loop.index0 %}
save{% for quantity in quantities %} @m.x{{ index }}.m{{ job.kit_model }}[{{ quantity }}]{% endfor %}
{%- endfor %}
foreach vsb {{ vsb | join(" ") }}
  alter vb dc = {{ "-" if sign > 0 }}$vsb
  dc vg {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }} vd {{ vds_start }} {{ vds_stop }} {{ vds_step }}
  write sweep.raw
end
.endc
.end
