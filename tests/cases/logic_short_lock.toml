# ============================================================================
# logic_short_lock.toml
# Ring for an N step after a short lock
# ============================================================================
name           = "short_lock"
start_delay_ns = 0.2       # run rising to the first ring cycle
offset_ps      = 15        # detector decision point after the reference edge
krel_ppm       = [250, 320, 390, 460]   # relative tuning gain per DAC code, gain codes 0 to 3

# band frequency in GHz at DAC code 0, one row a gain code, bands 0 to 15 (typical bands 3% down, tuning gain a little above the typical)
band_ghz = [
    [1.4101, 1.6451, 1.8802, 2.1152, 2.3502, 2.5851, 2.8202, 3.0552,
     3.2902, 3.5253, 3.7603, 3.9953, 4.2303, 4.4653, 4.7003, 4.9354],
    [1.3303, 1.5520, 1.7737, 1.9954, 2.2171, 2.4389, 2.6606, 2.8823,
     3.1040, 3.3257, 3.5474, 3.7691, 3.9909, 4.2126, 4.4343, 4.6560],
    [1.2504, 1.4589, 1.6673, 1.8757, 2.0841, 2.2925, 2.5010, 2.7093,
     2.9178, 3.1262, 3.3346, 3.5430, 3.7514, 3.9598, 4.1682, 4.3766],
    [1.1707, 1.3658, 1.5608, 1.7560, 1.9511, 2.1462, 2.3413, 2.5365,
     2.7315, 2.9266, 3.1218, 3.3168, 3.5120, 3.7070, 3.9022, 4.0973],
]
