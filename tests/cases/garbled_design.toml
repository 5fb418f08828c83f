[tia_amp]
ibias_ua = 1.0
bias_n = { w = 2.0, l = "four" }
