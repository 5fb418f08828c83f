# deliberately garbled: r3_kohm is a word
# Targets, loads and choices of the block's amplifiers. legar size picks every size
# from the gm/ID tables. Targets sit inside the specification's rows and the cells'
# own rows, so that the sizer's predictions leave room for their tolerances.

[bias]
ibias_ua = 1.0
factors = { tt = 1.0, slow_cold = 0.58, fast_hot = 1.63 }
vrefi_v = 0.2
vcm_v = 0.6

[network]
diode_pf = 25.0
r4_mohm = 1.0
cf_pf = 2.5
r3_kohm = "forty"
c6_pf = 46.0
inn_pf = 0.1
v9_pf = 2.2
full_ua = 20.0

[tia_amp]
load_pf = 10.0

[tia_amp.targets]
gain_db = { min = 75.0 }
ugbw_mhz = { min = 2.4 }
phase_margin_deg = { min = 66.0 }
gbw_16k_mhz = { min = 3.6, corners = ["fast_hot"] }
noise_nv = { max = 30.0 }
supply_ua = { max = 32.0, corners = ["tt"] }
loop_phase_margin_deg = { min = 60.0 }
input_noise_pa = { max = 2.5 }

[tia_amp.choices]
bias_length_um = 4.0
pair_lengths_um = [1.0, 2.0, 4.0]
mirror_lengths_um = [4.0, 8.0, 16.0]
output_lengths_um = [0.5, 1.0]
tail_fingers = [4, 24]
sink_fingers = [2, 20]
pair_fingers = 6
mirror_fingers = 2
output_fingers = 4
rz_factors = [2.0, 3.0, 4.0]
cc_sides_um = [20.0, 80.0, 2.5]

[servo_amp.targets]
gain_db = { min = 52.0 }
ugbw_mhz = { min = 1.0 }
phase_margin_deg = { min = 66.0 }
noise_nv = { max = 30.0 }
supply_ua = { max = 11.5, corners = ["tt"] }
source_ua = { min = 30.0, corners = ["slow_cold"] }
sink_headroom_mv = { min = 20.0 }

[servo_amp.choices]
bias_length_um = 4.0
pair_lengths_um = [1.0, 2.0, 4.0]
mirror_lengths_um = [4.0, 8.0, 16.0]
output_lengths_um = [0.5, 1.0]
tail_fingers = [2, 16]
sink_fingers = [1, 10]
pair_fingers = 6
mirror_fingers = 2
output_fingers = 4
rz_factors = [2.0, 3.0, 4.0]
cc_sides_um = [10.0, 60.0, 2.5]
