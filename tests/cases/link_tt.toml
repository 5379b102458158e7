# Stand-in link at the typical corner for the logic bench, a pulse of known
# shape rather than a measurement. The cursors are the summer output one unit
# interval apart around the main cursor, which lies `latency_ns` after launch.
# The CTLE code `code` has these cursors, and every other code scales the
# post-cursors by `post_slope` a step (less with a higher code).

corner       = "tt"
ui_ps        = 625.0
latency_ns   = 6.0
code         = 4
pre_mv       = [0.0, 1.5, 6.0]               # third, second and first pre-cursor
main_mv      = 120.0
post_mv      = [40.0, 12.0, 5.0, 2.0, 0.0]   # first post-cursor onwards
post_slope   = 0.12

# 800 MHz code table: 64 steps of 19.53 ps, odd instant one UI after the even
first_instant_ps = 100.0
step_ps          = 19.53125

# first tap: 0 to 140 mV over 32 codes, settled within a time constant of 50 ps
tap_full_mv  = 140.0
tap_tau_ps   = 50.0

# slicers de do ee eo
offsets_mv   = [3.0, -4.0, 2.0, -5.0]
trim_step_mv = 1.8                            # a positive trim raises the threshold, as in the slicer
threshold_step_mv = 2.5
noise_mv     = 1.5
jitter_ps    = 2.8
skew_ps      = 0.0
