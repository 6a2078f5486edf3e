* drain noise: {{ polarity }}-channel devices at {{ corner }}, {{ temperatures | join(", ") }} C
* Written by arcgm lut; edit the template, not this file.
.lib "{{ library }}" {{ corner }}
.temp {{ temperatures[0] }}

vg g 0 dc 0 ac 1
vd d 0 0
hsense out 0 vd 1
{% for instance in instances %}
{{ instance.name }} d g 0 0 {{ instance.kit_model }} w={{ width }} l={{ "%g" % instance.length }} nf=1
{%- endfor %}

.control
set filetype=binary
set appendwrite
foreach temperature {{ temperatures | join(" ") }}
  option temp=$temperature
  foreach vds {{ vds | join(" ") }}
    alter vd dc = {{ "-" if sign < 0 }}$vds

    * the operating points, from a sweep of the same gate steps
    save v(d) {{ operating_vectors | join(" ") }}
    dc vg {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }}
    write {{ operating_raw }}
    delete all

    * a save list would also keep the noise analysis from storing the devices' contributions
    foreach vgs {{ vgs | join(" ") }}
      alter vg dc = {{ "-" if sign < 0 }}$vgs
      noise v(out) vg lin 1 {{ frequency }} {{ frequency }} 1
      setplot noise1
      write {{ noise_raw }}
      destroy all
    end
  end
end
.endc
.end
