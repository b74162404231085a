cell = "hzinv_cross_case"
kind = "row"
tracks = 9
pair_gap = 2.0
pairs = [["Y1", "Y2"]]
