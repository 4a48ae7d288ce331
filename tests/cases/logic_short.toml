# ============================================================================
# logic_short.toml
# Ring that cannot reach 5.0 GHz
# ============================================================================
name           = "short"
start_delay_ns = 0.3       # run rising to the first ring cycle
offset_ps      = 20        # detector decision point after the reference edge
krel_ppm       = [230, 300, 370, 440]   # relative tuning gain per DAC code, gain codes 0 to 3

# band frequency in GHz at DAC code 0, one row a gain code, bands 0 to 15
band_ghz = [
    [1.0873, 1.2685, 1.4497, 1.6309, 1.8121, 1.9933, 2.1745, 2.3557,
     2.5369, 2.7181, 2.8994, 3.0806, 3.2618, 3.4430, 3.6242, 3.8054],
    [1.0257, 1.1967, 1.3676, 1.5386, 1.7095, 1.8805, 2.0514, 2.2224,
     2.3933, 2.5643, 2.7352, 2.9062, 3.0771, 3.2481, 3.4190, 3.5900],
    [0.9642, 1.1249, 1.2856, 1.4463, 1.6070, 1.7676, 1.9283, 2.0890,
     2.2497, 2.4104, 2.5711, 2.7318, 2.8925, 3.0532, 3.2139, 3.3746],
    [0.9026, 1.0531, 1.2035, 1.3539, 1.5044, 1.6548, 1.8053, 1.9557,
     2.1061, 2.2566, 2.4070, 2.5574, 2.7079, 2.8583, 3.0088, 3.1592],
]
