* telescopic_ota: fully differential telescopic cascode OTA with a switched-capacitor CMFB
* Written by arcgm netlist from {{ source }}; edit the template, not this file.
* The instances are the cells that the layout generator draws, and their subcircuits are in the cells' own netlists.
.subckt telescopic_ota vdd vss inp inn outp outn ibias vcm ph1 ph2
Xinput_pair inp inn xp xn tail vss input_pair
Xncascode_array xp xn outp outn vcasn vss ncascode_array
Xpload_array outp outn vcasp cmfb vdd pload_array
Xtail_bias ibias tail vcasn vcasp vbref vdd vss tail_bias
Xcmfb_caps outp outn cmfb csp_top csp_bottom csn_top csn_bottom cmfb_caps
Xcmfb_switches ph1 ph2 vcm vbref outp outn cmfb csp_top csp_bottom csn_top csn_bottom vdd vss cmfb_switches
.ends telescopic_ota
