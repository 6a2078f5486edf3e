* cmfb_caps: Cc and Cs of the switched-capacitor CMFB of telescopic_ota, one unit a device
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
* Top plate first. Cc ties each output to cmfb, Cs is switched between vcm/vbref and the output/cmfb.
.subckt cmfb_caps outp outn cmfb csp_top csp_bottom csn_top csn_bottom
{%- for index in range(capacitors.cc_units) %}
XCCP{{ index }} outp cmfb sky130_fd_pr__cap_mim_m3_1 W={{ capacitors.side_um }} L={{ capacitors.side_um }}
XCCN{{ index }} outn cmfb sky130_fd_pr__cap_mim_m3_1 W={{ capacitors.side_um }} L={{ capacitors.side_um }}
{%- endfor %}
{%- for index in range(capacitors.cs_units) %}
XCSP{{ index }} csp_top csp_bottom sky130_fd_pr__cap_mim_m3_1 W={{ capacitors.side_um }} L={{ capacitors.side_um }}
XCSN{{ index }} csn_top csn_bottom sky130_fd_pr__cap_mim_m3_1 W={{ capacitors.side_um }} L={{ capacitors.side_um }}
{%- endfor %}
.ends cmfb_caps
