* ncascode_array: the M2 NMOS cascodes of telescopic_ota, interdigitated
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
* One instance per finger, as Magic extracts the rows and as the lookup tables were swept, with its drawn AD, AS (um2), PD, PS (um).
.subckt ncascode_array xp xn outp outn vcasn vss
{%- for finger in range(m2.fingers) %}
{%- set name = "XM2A_%d" % finger %}
{{ name }} outp vcasn xp vss {{ m2.kit_model }} W={{ m2.finger_w_um }} L={{ m2.l_um }} nf=1{{ junction(name) }}
{%- endfor %}
{%- for finger in range(m2.fingers) %}
{%- set name = "XM2B_%d" % finger %}
{{ name }} outn vcasn xn vss {{ m2.kit_model }} W={{ m2.finger_w_um }} L={{ m2.l_um }} nf=1{{ junction(name) }}
{%- endfor %}
.ends ncascode_array
