* ncascode_array: the M2 NMOS cascodes of telescopic_ota, interdigitated
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
.subckt ncascode_array xp xn outp outn vcasn vss
XM2A outp vcasn xp vss {{ m2.kit_model }} W={{ m2.w_um }} L={{ m2.l_um }} nf={{ m2.fingers }}
XM2B outn vcasn xn vss {{ m2.kit_model }} W={{ m2.w_um }} L={{ m2.l_um }} nf={{ m2.fingers }}
.ends ncascode_array
