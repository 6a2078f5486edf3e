* pelgrom error case: an instance of a subcircuit that no library defines
vdd vdd 0 1.8
x0 vdd 0 0 0 no_such_fet w=3 l=1
.control
op
.endc
.end
