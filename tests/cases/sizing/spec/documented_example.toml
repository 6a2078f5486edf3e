# Telescopic Cascode, section Quick design example: GBW 150 MHz, CL 0.5 pF,
# SR 100 V/us. The document takes C_total as CL and the tail current with 40 percent
# over SR * CL (70 uA), so parasitics are off and slew_margin is 0.4. It works at
# VDD 2.5 V, which the kit's 1.8 V devices and our tables don't reach, so the supply
# stays at 1.8 V; I_T, gm1 and gm/ID don't depend on it.
# arcgm size writes no sizing for it, because without a GBW margin the GBW at slow_hot
# falls short of 150 MHz and the footprint is over the area target, which is ours.

[supply]
vdd = 1.8

[load]
cl_pf = 0.5
parasitics = false

[temperature]
min_c = -40
max_c = 125

[corners]
typical = ["tt", 27]
slow_hot = ["ss", 125]
fast_cold = ["ff", -40]
slow_cold = ["ss", -40]
fast_hot = ["ff", 125]

[targets]
gbw_mhz = 150
slew_rate_vus = 100
dc_gain_db = 60
phase_margin_deg = 60
supply_current_ua = 100
offset_sigma_mv = 3
area_um2 = 3000
swing_vpp = 1.0
input_noise_nv = 15

[choices]
input_flavour = "nfet_01v8_lvt"
vicm = 0.9
vocm = 1.05
slew_margin = 0.4
gbw_margin = 1.0
bias_current_ua = 4
saturation_margin_v = 0.05
tail_gm_ro = 10

[choices.m1]
l = 1.0

[choices.m2]
l = 0.5
gm_id = 20

[choices.m3]
l = 0.5
gm_id = 16

[choices.m4]
l = 1.0
gm_id = 12

[choices.m5]
l = 2.0

[choices.capacitors]
unit = 2.35
cc = 50.0
cs = 25.0

[choices.switches]
l = 0.15
switch_n = 0.42
switch_p = 0.84
clock_n = 0.42
clock_p = 0.84
