# Hand-written test case: the plan's first resistor values (R1 34, R2 43, R4 67 segments)
# with the current device sizes, for the swap fault's hand figure.

[unit_nmos]
w_um            = 0.3
l_um            = 10.0

[mirror_pmos]
w_um            = 8.0
l_um            = 10.0
series          = 2

[amplifier]
input_parallel  = 4
input_series    = 4
load_w_um       = 8.0
load_series     = 4

[resistor]
w_um            = 0.5
segment_l_um    = 40.0
r1_segments     = 34
r2_segments     = 43
r4_segments     = 67

[startup]
pullup_w_um     = 0.15
pullup_l_um     = 10.0
pullup_series   = 16
pulldown_units  = 8
buffer_w_um     = 0.15
buffer_l_um     = 2.0
switch_w_um     = 0.15
switch_l_um     = 10.0
switch_series   = 4
delay_w_um      = 5.0
delay_l_um      = 5.0

[compensation]
w_um            = 40.0
l_um            = 40.0
