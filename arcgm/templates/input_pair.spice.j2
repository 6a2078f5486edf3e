* input_pair: the M1 pair of telescopic_ota in common centroid
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
* One instance per finger, as Magic extracts the rows and as the lookup tables were swept, with its drawn AD, AS (um2), PD, PS (um).
.subckt input_pair inp inn xp xn tail vss
{%- for finger in range(m1.fingers) %}
{%- set name = "XM1A_%d" % finger %}
{{ name }} xp inp tail vss {{ m1.kit_model }} W={{ m1.finger_w_um }} L={{ m1.l_um }} nf=1{{ junction(name) }}
{%- endfor %}
{%- for finger in range(m1.fingers) %}
{%- set name = "XM1B_%d" % finger %}
{{ name }} xn inn tail vss {{ m1.kit_model }} W={{ m1.finger_w_um }} L={{ m1.l_um }} nf=1{{ junction(name) }}
{%- endfor %}
.ends input_pair
