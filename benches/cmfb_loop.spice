* loop-gain probe between cmfb, which holds Cc, Cs, the switches and the servo, and the M4 gates that
* cmfb_probe.py moved to cmfb_gate. Both sources are 0 at DC, so the servo still sets the operating point.
Vprobe xdut.cmfb_gate xdut.cmfb dc 0 ac 1
Iprobe 0 xdut.cmfb dc 0 ac 0
