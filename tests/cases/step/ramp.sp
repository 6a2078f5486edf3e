current steps into capacitors through the slope measurement of the step bench
* quick_up: 2 uA into 20 fF for 8 ns (+100 V/us), then -1 uA for 16 ns (-50 V/us)
* quick_down: 0.8 uA into 20 fF for 20 ns (+40 V/us), then -1.6 uA for 10 ns (-80 V/us)
.param up_at=20n down_at=70n end_at=120n
.csparam up_at={up_at}
.csparam down_at={down_at}
.csparam end_at={end_at}
.csparam settle_guard=1n

Iquickup 0 quick_up PWL(0 0 {up_at} 0 {up_at+1p} 2u {up_at+8n} 2u {up_at+8n+1p} 0
+ {down_at} 0 {down_at+1p} -1u {down_at+16n} -1u {down_at+16n+1p} 0)
Cquickup quick_up 0 20f
Rquickup quick_up 0 1e15

Iquickdown 0 quick_down PWL(0 0 {up_at} 0 {up_at+1p} 0.8u {up_at+20n} 0.8u {up_at+20n+1p} 0
+ {down_at} 0 {down_at+1p} -1.6u {down_at+10n} -1.6u {down_at+10n+1p} 0)
Cquickdown quick_down 0 20f
Rquickdown quick_down 0 1e15

.control
set slew_waves = ( quick_up quick_down )
tran 10p $&end_at uic
.endc
.include benches/step_slew.spice

.control
echo "slew_least_vus = $&slew_least_vus"
.endc
.end
