# ============================================================================
# logic_high_gain.toml
# High-gain ring for the relock step at the top of the K_rel range
# ============================================================================
name           = "high_gain"
start_delay_ns = 0.5       # run rising to the first ring cycle
offset_ps      = 40        # detector decision point after the reference edge
krel_ppm       = [368, 480, 592, 704]   # relative tuning gain per DAC code, gain codes 0 to 3

# band frequency in GHz at DAC code 0, one row a gain code, bands 0 to 15 (typical bands, 1.6 times the typical tuning gain)
band_ghz = [
    [1.4537, 1.6960, 1.9383, 2.1806, 2.4229, 2.6651, 2.9074, 3.1497,
     3.3920, 3.6343, 3.8766, 4.1189, 4.3611, 4.6034, 4.8457, 5.0880],
    [1.3714, 1.6000, 1.8286, 2.0571, 2.2857, 2.5143, 2.7429, 2.9714,
     3.2000, 3.4286, 3.6571, 3.8857, 4.1143, 4.3429, 4.5714, 4.8000],
    [1.2891, 1.5040, 1.7189, 1.9337, 2.1486, 2.3634, 2.5783, 2.7931,
     3.0080, 3.2229, 3.4377, 3.6526, 3.8674, 4.0823, 4.2971, 4.5120],
    [1.2069, 1.4080, 1.6091, 1.8103, 2.0114, 2.2126, 2.4137, 2.6149,
     2.8160, 3.0171, 3.2183, 3.4194, 3.6206, 3.8217, 4.0229, 4.2240],
]
