* mismatch samples: {{ samples }} instances of each device and length at {{ corner }}, {{ temperature }} C, seed {{ seed }}
* Written by arcgm lut; edit the template, not this file.

* The seed must be set here. ngspice draws the kit's AGAUSS values while it parses the deck,
* and an rndseed set in .spiceinit does not reach those draws.
.option seed={{ seed }}
.lib "{{ library }}" {{ corner }}
.temp {{ temperature }}

vdd vdd 0 {{ supply }}
vgn gn 0 {{ nmos_gate }}
vgp gp 0 {{ pmos_gate }}
{% for instance in instances %}
{%- if instance.polarity == "n" %}
{{ instance.name }} vdd gn 0 0 {{ instance.kit_model }} w={{ width }} l={{ instance.length }} nf=1
{%- else %}
{{ instance.name }} 0 gp vdd vdd {{ instance.kit_model }} w={{ width }} l={{ instance.length }} nf=1
{%- endif %}
{%- endfor %}

.control
set filetype=binary
{%- for instance in instances %}
save{% for quantity in quantities %} @m.{{ instance.name }}.m{{ instance.kit_model }}[{{ quantity }}]{% endfor %}
{%- endfor %}
op
write {{ raw }}
.endc
.end
