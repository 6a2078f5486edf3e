* input_pair: the M1 pair of telescopic_ota in common centroid
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
.subckt input_pair inp inn xp xn tail vss
XM1A xp inp tail vss {{ m1.kit_model }} W={{ m1.w_um }} L={{ m1.l_um }} nf={{ m1.fingers }}
XM1B xn inn tail vss {{ m1.kit_model }} W={{ m1.w_um }} L={{ m1.l_um }} nf={{ m1.fingers }}
.ends input_pair
