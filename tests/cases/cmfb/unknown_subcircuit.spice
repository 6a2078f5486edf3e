* telescopic_ota whose loads are a cell that the netlist does not define
.subckt telescopic_ota vdd outp outn
Xpload_array outp outn vcasp cmfb vdd pload_array
X1 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
.ends telescopic_ota
