# bpf400k with every frequency scaled by 0.25 (centre, bandwidth, stopband edges,
# ripple band and tuning span) and nothing else changed: a test input of the rerun
# sizing, written for tests/test_rerun.py
[filter]
name = "bp100k"
response = "bandpass"          # bandpass or lowpass
approximation = "elliptic"     # butterworth, chebyshev, elliptic
centre_hz = 100e3              # lowpass: passband edge
bandwidth_hz = 10e3            # bandpass only
ripple_db = 0.1
stopband_db = 50.0
stopband_hz = [77.675e3, 128.75e3]   # bandpass: lower and upper edge; lowpass: one value
order = 3                      # low-pass prototype order, or "estimate"
decomposition = "left_inverse_2"
kit = "ihp-sg13g2"

[level]
input_peak_v = 0.2
internal_peak_v = 0.04

[budget]
supply_ua = 40.0
supply_ss_ua = 38.0

[window]
ripple_band_hz = [95e3, 105e3]
ripple_max_db = 0.5
attenuation_min_db = 45.0
phase_deg = [-0.10, 0.05]      # excess phase span of every cell at the centre

[ideal]
g_us = 5.0
output_load_pf = 0.2           # per side, the block's output load in every filter bench

[tolerance]
coupling_rel = 0.01            # each coupling capacitor, plus and minus
coupling_abs_ff = 0.1
load_rel = 0.10
cmim_rel = 0.10                # every capacitor but the load, with the tuning following
yield_min = 0.95               # ripple yield at each corner in the sizing's draw
yield_samples = 400
yield_seed = 1

[tuning]
span_hz = [75e3, 132.5e3]       # centre frequencies that itune must reach at every corner
