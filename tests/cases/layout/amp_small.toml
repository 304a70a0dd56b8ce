# ---------------------------------------------------------------------------
# amp_small.toml : small amplifier and compensation for the layout tests
# ---------------------------------------------------------------------------
# Hand-written. Two legs of two input devices, two load devices in series,
# device sizes unlike the design's, and one compensation plate of 40 x 30 um.

[unit_nmos]
w_um            = 1.0
l_um            = 5.0
series          = 4
m1_units        = 1

[mirror_pmos]
w_um            = 8.0
l_um            = 6.0
series          = 2

[amplifier]
input_parallel  = 2
input_series    = 2
load_w_um       = 4.0
load_series     = 2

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
w_um            = 40.0
l_um            = 30.0
plates          = 1

[trim]
r2_unit_rhigh   = 1
r2_unit_rppd    = 3
r2_code         = 8
r4_unit_l_um    = 4.0
r4_fixed_units  = 6
r4_steps        = [7, 7, 7, 7, 3, 3, 3, 3, 3, 3, 3, 8, 8, 9, 9]
r4_code         = 8
switch_w_um     = 10.0
switch_l_um     = 0.5
r2_switches     = [3, 3, 2, 4]
r4_switches     = [9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9]
logic_w_um      = 0.15
logic_l_um      = 10.0
