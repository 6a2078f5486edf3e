# The predictions of designs/telescopic_ota/sizing.toml at 4530174, and what checks/compare.py measured
# on its schematic at the same commit, for the tests that swap corners.

[predictions.typical]
gm1_ms = 0.54967
gbw_mhz = 135.0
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

[predictions.fast_cold]
gm1_ms = 0.6413
gbw_mhz = 157.44
slew_rate_vus = 94.546
dc_gain_db = 73.742
phase_margin_deg = 68.289
supply_current_ua = 73.553
input_noise_nv = 6.7819

[measured.typical]
gm1_ms = 0.53634
gbw_mhz = 138.06
slew_rate_vus = 80.79
dc_gain_db = 73.691
phase_margin_deg = 78.549
offset_sigma_mv = 2.393
supply_current_ua = 71.319
input_noise_nv = 12.302
area_um2 = 2883.5

[measured.slow_hot]
gm1_ms = 0.44827
gbw_mhz = 112.84
slew_rate_vus = 75.985
dc_gain_db = 71.255
phase_margin_deg = 78.959
supply_current_ua = 71.817
input_noise_nv = 15.942

[measured.fast_cold]
gm1_ms = 0.62211
gbw_mhz = 164.06
slew_rate_vus = 85.454
dc_gain_db = 74.672
phase_margin_deg = 77.936
supply_current_ua = 70.772
input_noise_nv = 9.8239
