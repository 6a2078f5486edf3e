* noise table test: one device at the bias that a lookup gave, drain current noise by .noise
.lib "{library}" {corner}
.temp {temperature}

vg g 0 dc {vg} ac 1
vd supply 0 {vd}
vsense supply d 0
hout out 0 vsense 1
xdut d g 0 0 sky130_fd_pr__{device} w={width} l={length} nf=1

.control
op
print @m.xdut.msky130_fd_pr__{device}[id] @m.xdut.msky130_fd_pr__{device}[gm]

* 1 MHz to 10 GHz, one point a decade
noise v(out) vg dec 1 1e6 1e10 1
setplot noise1
let flicker = onoise.m.xdut.msky130_fd_pr__{device}.1overf
let total_0 = onoise_spectrum[0]^2
let total_1 = onoise_spectrum[1]^2
let total_2 = onoise_spectrum[2]^2
let total_3 = onoise_spectrum[3]^2
let total_4 = onoise_spectrum[4]^2
let flicker_0 = flicker[0]^2
let flicker_1 = flicker[1]^2
let flicker_2 = flicker[2]^2
let flicker_3 = flicker[3]^2
let flicker_4 = flicker[4]^2
print frequency[4] total_0 total_1 total_2 total_3 total_4 flicker_0 flicker_1 flicker_2 flicker_3 flicker_4
.endc
.end
