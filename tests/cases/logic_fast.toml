# ============================================================================
# logic_fast.toml
# Fast-like ring for the logic bench
# ============================================================================
name           = "fast"
start_delay_ns = 0.2       # run rising to the first ring cycle
offset_ps      = 15        # detector decision point after the reference edge
krel_ppm       = [360, 470, 560, 650]   # relative tuning gain per DAC code, gain codes 0 to 3

# band frequency in GHz at DAC code 0, one row a gain code, bands 0 to 15
band_ghz = [
    [2.4501, 2.8585, 3.2668, 3.6752, 4.0835, 4.4919, 4.9002, 5.3086,
     5.7169, 6.1253, 6.5336, 6.9420, 7.3503, 7.7587, 8.1670, 8.5754],
    [2.3114, 2.6967, 3.0819, 3.4671, 3.8524, 4.2376, 4.6229, 5.0081,
     5.3933, 5.7786, 6.1638, 6.5490, 6.9343, 7.3195, 7.7048, 8.0900],
    [2.1727, 2.5349, 2.8970, 3.2591, 3.6212, 3.9834, 4.3455, 4.7076,
     5.0697, 5.4319, 5.7940, 6.1561, 6.5182, 6.8804, 7.2425, 7.6046],
    [2.0341, 2.3731, 2.7121, 3.0511, 3.3901, 3.7291, 4.0681, 4.4071,
     4.7461, 5.0851, 5.4242, 5.7632, 6.1022, 6.4412, 6.7802, 7.1192],
]
