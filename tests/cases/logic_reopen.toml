# ============================================================================
# logic_reopen.toml
# Ring near the bottom of the K_rel range for the reopening time
# ============================================================================
name           = "reopen"
start_delay_ns = 0.3       # run rising to the first ring cycle
offset_ps      = 20        # detector decision point after the reference edge
krel_ppm       = [200, 260, 320, 380]   # relative tuning gain per DAC code, gain codes 0 to 3

# band frequency in GHz at DAC code 0, one row a gain code, bands 0 to 15 (typical bands 2% up, tuning gain a little below the typical)
band_ghz = [
    [1.4828, 1.7299, 1.9771, 2.2242, 2.4714, 2.7184, 2.9655, 3.2127,
     3.4598, 3.7070, 3.9541, 4.2013, 4.4483, 4.6955, 4.9426, 5.1898],
    [1.3988, 1.6320, 1.8652, 2.0982, 2.3314, 2.5646, 2.7978, 3.0308,
     3.2640, 3.4972, 3.7302, 3.9634, 4.1966, 4.4298, 4.6628, 4.8960],
    [1.3149, 1.5341, 1.7533, 1.9724, 2.1916, 2.4107, 2.6299, 2.8490,
     3.0682, 3.2874, 3.5065, 3.7257, 3.9447, 4.1639, 4.3830, 4.6022],
    [1.2310, 1.4362, 1.6413, 1.8465, 2.0516, 2.2569, 2.4620, 2.6672,
     2.8723, 3.0774, 3.2827, 3.4878, 3.6930, 3.8981, 4.1034, 4.3085],
]
