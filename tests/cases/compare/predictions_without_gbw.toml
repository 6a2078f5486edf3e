# the committed predictions at typical with gbw_mhz left out, and fast_cold left out altogether
[predictions.typical]
gm1_ms = 0.54967
slew_rate_vus = 94.59
dc_gain_db = 73.578
phase_margin_deg = 68.714
offset_sigma_mv = 2.0089
supply_current_ua = 73.553
input_noise_nv = 8.2798
area_um2 = 2883.5

[predictions.slow_hot]
gm1_ms = 0.45712
gbw_mhz = 112.26
slew_rate_vus = 94.58
dc_gain_db = 72.068
phase_margin_deg = 69.254
supply_current_ua = 73.553
input_noise_nv = 10.444
