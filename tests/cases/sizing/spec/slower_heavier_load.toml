# Another OTA than ours: GBW 50 MHz and SR 40 V/us into 1 pF on each output, with 4000 um2 of area; the guard bands are the project's own ratios and offsets, so they follow these targets.
# Design inputs of telescopic_ota, read by `arcgm size`.
# Every figure under [targets] is the specification's limit or a stricter one.
# The [choices] are the first estimates that the optimiser will search later.

[supply]
vdd = 1.8

[load]
cl_pf = 1.0             # each output
parasitics = true       # C_total adds the CMFB capacitors, device and wiring capacitance to CL

[temperature]
min_c = -40
max_c = 125

# sign-off corners as [process, temperature in C]
[corners]
typical = ["tt", 27]
slow_hot = ["ss", 125]
fast_cold = ["ff", -40]
slow_cold = ["ss", -40]
fast_hot = ["ff", 125]

[targets]
gbw_mhz = 50
slew_rate_vus = 40      # differential output
dc_gain_db = 60
phase_margin_deg = 60
supply_current_ua = 100
offset_sigma_mv = 3
area_um2 = 4000
swing_vpp = 1.0         # stretch
input_noise_nv = 15     # stretch, at 1 MHz

[choices]
input_flavour = "nfet_01v8_lvt"
vicm = 0.9
vocm = 1.05

# I_T = (1 + slew_margin) * SR * (C_total + the other input's gate), and gm1 is sized at typical for
# gbw_margin times the GBW target, because gm1 at ss/125 C is about 0.82 of typical
slew_margin = 0.2
gbw_margin = 1.35

bias_current_ua = 4         # aimed unit current of the bias branches
saturation_margin_v = 0.05  # VDS1 and VSD4 above the worst corner's least
tail_gm_ro = 10             # gm/gds that counts as saturated for the tail and bias sinks

# gate length in um (a table length) and gm/ID in 1/V of each role; the input
# pair's gm/ID follows from gm1 and I_T, and the tail's from the bias current
[choices.m1]
l = 1.0

[choices.m2]
l = 0.5
gm_id = 20

[choices.m3]
l = 0.5
gm_id = 14

[choices.m4]
l = 1.0
gm_id = 12

[choices.m5]
l = 2.0

# finger width in um of each CMFB switch and clock inverter device, one finger each, all at length l
[choices.switches]
l = 0.15
switch_n = 0.42
switch_p = 0.84
clock_n = 0.42
clock_p = 0.84

[choices.capacitors]
unit = 2.35     # um, side of the square unit top plate
cc = 50.0       # fF, each output to cmfb
cs = 25.0       # fF, switched between vcm/vbref and the output/cmfb

# the search of arcgm optimize, which starts from the choices above
[optimizer]
seed = 1
trials = 240
polish = 0

# A trial is feasible only inside every band: the target times its ratio, or plus its offset, at
# every corner unless one is named. The stretch bands bind only with --stretch.
[optimizer.guard_bands]
offset_sigma_mv = { ratio = 0.8 }                 # a 30-sample sigma reads up to 1.26 times high
gbw_mhz = { ratio = 1.1, corner = "slow_hot" }    # wiring that extraction adds to the outputs
dc_gain_db = { offset = 3 }                       # the prediction's error and extraction
phase_margin_deg = { offset = 5 }                 # predicted about 2 deg high, and wiring on node x
supply_current_ua = { ratio = 0.92 }              # mismatch of the tail and bias mirrors
area_um2 = { ratio = 1 }                          # the generator's own footprint
swing_vpp = { ratio = 1.1 }                       # ten percent of room on each stretch row
input_noise_nv = { ratio = 0.9 }
slew_rate_vus = { ratio = 1.1 }
