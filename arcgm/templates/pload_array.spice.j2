* pload_array: the M3 PMOS cascodes and M4 PMOS loads of telescopic_ota in one n-well
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
* One instance per finger, as Magic extracts the rows and as the lookup tables were swept, with its drawn AD, AS (um2), PD, PS (um).
.subckt pload_array outp outn vcasp cmfb vdd
{%- for finger in range(m3.fingers) %}
{%- set name = "XM3A_%d" % finger %}
{{ name }} outp vcasp yp vdd {{ m3.kit_model }} W={{ m3.finger_w_um }} L={{ m3.l_um }} nf=1{{ junction(name) }}
{%- endfor %}
{%- for finger in range(m3.fingers) %}
{%- set name = "XM3B_%d" % finger %}
{{ name }} outn vcasp yn vdd {{ m3.kit_model }} W={{ m3.finger_w_um }} L={{ m3.l_um }} nf=1{{ junction(name) }}
{%- endfor %}
{%- for finger in range(m4.fingers) %}
{%- set name = "XM4A_%d" % finger %}
{{ name }} yp cmfb vdd vdd {{ m4.kit_model }} W={{ m4.finger_w_um }} L={{ m4.l_um }} nf=1{{ junction(name) }}
{%- endfor %}
{%- for finger in range(m4.fingers) %}
{%- set name = "XM4B_%d" % finger %}
{{ name }} yn cmfb vdd vdd {{ m4.kit_model }} W={{ m4.finger_w_um }} L={{ m4.l_um }} nf=1{{ junction(name) }}
{%- endfor %}
.ends pload_array
