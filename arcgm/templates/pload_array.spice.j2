* pload_array: the M3 PMOS cascodes and M4 PMOS loads of telescopic_ota in one n-well
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
* One instance per finger, as Magic extracts the rows and as the lookup tables were swept.
.subckt pload_array outp outn vcasp cmfb vdd
{%- for finger in range(m3.fingers) %}
XM3A_{{ finger }} outp vcasp yp vdd {{ m3.kit_model }} W={{ m3.finger_w_um }} L={{ m3.l_um }} nf=1
{%- endfor %}
{%- for finger in range(m3.fingers) %}
XM3B_{{ finger }} outn vcasp yn vdd {{ m3.kit_model }} W={{ m3.finger_w_um }} L={{ m3.l_um }} nf=1
{%- endfor %}
{%- for finger in range(m4.fingers) %}
XM4A_{{ finger }} yp cmfb vdd vdd {{ m4.kit_model }} W={{ m4.finger_w_um }} L={{ m4.l_um }} nf=1
{%- endfor %}
{%- for finger in range(m4.fingers) %}
XM4B_{{ finger }} yn cmfb vdd vdd {{ m4.kit_model }} W={{ m4.finger_w_um }} L={{ m4.l_um }} nf=1
{%- endfor %}
.ends pload_array
