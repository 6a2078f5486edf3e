* pload_array: the M3 PMOS cascodes and M4 PMOS loads of telescopic_ota in one n-well
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
.subckt pload_array outp outn vcasp cmfb vdd
XM3A outp vcasp yp vdd {{ m3.kit_model }} W={{ m3.w_um }} L={{ m3.l_um }} nf={{ m3.fingers }}
XM3B outn vcasp yn vdd {{ m3.kit_model }} W={{ m3.w_um }} L={{ m3.l_um }} nf={{ m3.fingers }}
XM4A yp cmfb vdd vdd {{ m4.kit_model }} W={{ m4.w_um }} L={{ m4.l_um }} nf={{ m4.fingers }}
XM4B yn cmfb vdd vdd {{ m4.kit_model }} W={{ m4.w_um }} L={{ m4.l_um }} nf={{ m4.fingers }}
.ends pload_array
