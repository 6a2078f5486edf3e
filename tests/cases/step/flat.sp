a wave that never moves through the slope measurement of the step bench
.param up_at=20n down_at=70n end_at=120n
.csparam up_at={up_at}
.csparam down_at={down_at}
.csparam end_at={end_at}
.csparam settle_guard=1n

Istill 0 still DC 0
Cstill still 0 20f
Rstill still 0 1e15

.control
set slew_waves = ( still )
tran 10p $&end_at uic
.endc
.include benches/step_slew.spice

.control
echo "slew_least_vus = $&slew_least_vus"
.endc
.end
