* ncascode_array: the M2 NMOS cascodes of telescopic_ota, interdigitated
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
* One instance per finger, as Magic extracts the rows and as the lookup tables were swept.
.subckt ncascode_array xp xn outp outn vcasn vss
{%- for finger in range(m2.fingers) %}
XM2A_{{ finger }} outp vcasn xp vss {{ m2.kit_model }} W={{ m2.finger_w_um }} L={{ m2.l_um }} nf=1
{%- endfor %}
{%- for finger in range(m2.fingers) %}
XM2B_{{ finger }} outn vcasn xn vss {{ m2.kit_model }} W={{ m2.finger_w_um }} L={{ m2.l_um }} nf=1
{%- endfor %}
.ends ncascode_array
