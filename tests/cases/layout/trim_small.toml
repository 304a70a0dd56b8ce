# ---------------------------------------------------------------------------
# trim_small.toml : small trim banks for the layout tests
# ---------------------------------------------------------------------------
# Hand-written. Few switches of uneven counts in each group, short R4
# steps, and switch and logic sizes unlike the design's.

[unit_nmos]
w_um            = 0.7
l_um            = 10.0
series          = 4
m1_units        = 1

[mirror_pmos]
w_um            = 8.0
l_um            = 10.0
series          = 2

[amplifier]
input_parallel  = 1
input_series    = 4
load_w_um       = 7.0
load_series     = 3

[resistor]
w_um            = 0.5
rhigh_l_um      = 40.0
rppd_l_um       = 80.0
r1_rhigh        = 0
r1_rppd         = 50
r2_rhigh        = 7
r2_rppd         = 45
r4_rhigh        = 24
r4_rppd         = 0

[startup]
pullup_w_um     = 0.15
pullup_l_um     = 10.0
pullup_series   = 16
pulldown_units  = 2
tracking_w_um   = 4.0
tracking_series = 2
buffer_w_um     = 0.15
buffer_l_um     = 2.0
switch_w_um     = 0.15
switch_l_um     = 10.0
switch_series   = 8
delay_w_um      = 5.0
delay_l_um      = 5.0

[compensation]
w_um            = 69.5
l_um            = 69.5
plates          = 2

[trim]
r2_unit_rhigh   = 1
r2_unit_rppd    = 3
r2_code         = 8
r4_unit_l_um    = 4.0
r4_fixed_units  = 6
r4_steps        = [3, 3, 2, 2, 3, 1, 1, 1, 1, 1, 1, 2, 2, 3, 3]
r4_code         = 2
switch_w_um     = 4.0
switch_l_um     = 0.6
r2_switches     = [2, 1, 1, 3]
r4_switches     = [2, 1, 3, 1, 2, 1, 1, 1, 1, 1, 1, 2, 2, 1, 2]
logic_w_um      = 0.3
logic_l_um      = 5.0
