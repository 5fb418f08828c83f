# every key of tia_amp is present; cc_side is a word instead of a number
[tia_amp]
ibias_ua = 1.0
bias_n = { w = 2.0, l = 4.0 }
bias_p = { w = 3.0, l = 4.0 }
tail_fingers = 14
sink_fingers = 10
pair = { w = 20.0, l = 2.0, fingers = 4 }
mirror = { w = 4.0, l = 16.0, fingers = 1 }
output = { w = 5.0, l = 0.7, fingers = 2 }
rz_length = 20.0
cc_side = "sixty"
