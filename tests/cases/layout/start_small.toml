# ---------------------------------------------------------------------------
# start_small.toml : small start-up circuit for the layout tests
# ---------------------------------------------------------------------------
# Hand-written. MSP of seven devices, so that it folds into two full rows and
# one short one, MS1 and MSB of three, three sense devices and a single MSM,
# with every start-up size unlike the design's.

[unit_nmos]
w_um            = 1.0
l_um            = 5.0
series          = 4
m1_units        = 1

[mirror_pmos]
w_um            = 8.0
l_um            = 5.0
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
pullup_l_um     = 8.0
pullup_series   = 7
pulldown_units  = 3
tracking_w_um   = 2.0
tracking_series = 1
buffer_w_um     = 0.3
buffer_l_um     = 1.0
switch_w_um     = 0.2
switch_l_um     = 6.0
switch_series   = 3
delay_w_um      = 3.0
delay_l_um      = 2.0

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
r4_steps        = [7, 7, 7, 7, 3, 3, 3, 3, 3, 3, 3, 8, 8, 9, 9]
r4_code         = 8
switch_w_um     = 10.0
switch_l_um     = 0.5
r2_switches     = [3, 3, 2, 4]
r4_switches     = [9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9]
logic_w_um      = 0.15
logic_l_um      = 10.0
