* input_pair: the M1 pair of telescopic_ota in common centroid
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
* One instance per finger, as Magic extracts the rows and as the lookup tables were swept.
.subckt input_pair inp inn xp xn tail vss
{%- for finger in range(m1.fingers) %}
XM1A_{{ finger }} xp inp tail vss {{ m1.kit_model }} W={{ m1.finger_w_um }} L={{ m1.l_um }} nf=1
{%- endfor %}
{%- for finger in range(m1.fingers) %}
XM1B_{{ finger }} xn inn tail vss {{ m1.kit_model }} W={{ m1.finger_w_um }} L={{ m1.l_um }} nf=1
{%- endfor %}
.ends input_pair
