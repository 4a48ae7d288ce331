# ============================================================================
# logic_stale.toml
# Ring for stale held sets after standby
# ============================================================================
name           = "stale"
start_delay_ns = 0.3       # run rising to the first ring cycle
offset_ps      = 25        # detector decision point after the reference edge
krel_ppm       = [230, 300, 370, 440]   # relative tuning gain per DAC code, gain codes 0 to 3

# band frequency in GHz at DAC code 0, one row a gain code, bands 0 to 15 (typical bands 1% down, typical tuning gain)
band_ghz = [
    [1.4392, 1.6790, 1.9189, 2.1588, 2.3987, 2.6384, 2.8783, 3.1182,
     3.3581, 3.5980, 3.8378, 4.0777, 4.3175, 4.5574, 4.7972, 5.0371],
    [1.3577, 1.5840, 1.8103, 2.0365, 2.2628, 2.4892, 2.7155, 2.9417,
     3.1680, 3.3943, 3.6205, 3.8468, 4.0732, 4.2995, 4.5257, 4.7520],
    [1.2762, 1.4890, 1.7017, 1.9144, 2.1271, 2.3398, 2.5525, 2.7652,
     2.9779, 3.1907, 3.4033, 3.6161, 3.8287, 4.0415, 4.2541, 4.4669],
    [1.1948, 1.3939, 1.5930, 1.7922, 1.9913, 2.1905, 2.3896, 2.5888,
     2.7878, 2.9869, 3.1861, 3.3852, 3.5844, 3.7835, 3.9827, 4.1818],
]
