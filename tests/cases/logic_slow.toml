# ============================================================================
# logic_slow.toml
# Slow-like ring for the logic bench
# ============================================================================
name           = "slow"
start_delay_ns = 0.5       # run rising to the first ring cycle
offset_ps      = 25        # detector decision point after the reference edge
krel_ppm       = [140, 180, 240, 300]   # relative tuning gain per DAC code, gain codes 0 to 3

# band frequency in GHz at DAC code 0, one row a gain code, bands 0 to 15
band_ghz = [
    [1.3062, 1.5239, 1.7416, 1.9593, 2.1770, 2.3947, 2.6124, 2.8301,
     3.0479, 3.2656, 3.4833, 3.7010, 3.9187, 4.1364, 4.3541, 4.5718],
    [1.2323, 1.4377, 1.6430, 1.8484, 2.0538, 2.2592, 2.4646, 2.6700,
     2.8753, 3.0807, 3.2861, 3.4915, 3.6969, 3.9022, 4.1076, 4.3130],
    [1.1583, 1.3514, 1.5445, 1.7375, 1.9306, 2.1236, 2.3167, 2.5098,
     2.7028, 2.8959, 3.0889, 3.2820, 3.4750, 3.6681, 3.8612, 4.0542],
    [1.0844, 1.2651, 1.4459, 1.6266, 1.8074, 1.9881, 2.1688, 2.3496,
     2.5303, 2.7110, 2.8918, 3.0725, 3.2532, 3.4340, 3.6147, 3.7954],
]
