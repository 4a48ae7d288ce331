# ============================================================================
# logic_low_gain.toml
# Low-gain ring with the N = 10 target under a band edge
# ============================================================================
name           = "low_gain"
start_delay_ns = 0.3       # run rising to the first ring cycle
offset_ps      = 20        # detector decision point after the reference edge
krel_ppm       = [138, 180, 222, 264]   # relative tuning gain per DAC code, gain codes 0 to 3

# band frequency in GHz at DAC code 0, one row a gain code, bands 0 to 15 (typical bands 8% up, 0.6 times the typical tuning gain)
band_ghz = [
    [1.5700, 1.8317, 2.0934, 2.3550, 2.6167, 2.8783, 3.1400, 3.4017,
     3.6634, 3.9250, 4.1867, 4.4484, 4.7100, 4.9717, 5.2334, 5.4950],
    [1.4811, 1.7280, 1.9749, 2.2217, 2.4686, 2.7154, 2.9623, 3.2091,
     3.4560, 3.7029, 3.9497, 4.1966, 4.4434, 4.6903, 4.9371, 5.1840],
    [1.3922, 1.6243, 1.8564, 2.0884, 2.3205, 2.5525, 2.7846, 3.0165,
     3.2486, 3.4807, 3.7127, 3.9448, 4.1768, 4.4089, 4.6409, 4.8730],
    [1.3035, 1.5206, 1.7378, 1.9551, 2.1723, 2.3896, 2.6068, 2.8241,
     3.0413, 3.2585, 3.4758, 3.6930, 3.9102, 4.1274, 4.3447, 4.5619],
]
