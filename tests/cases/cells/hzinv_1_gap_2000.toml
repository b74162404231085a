cell = "hzinv_1"
kind = "row"
tracks = 9
pair_gap = 2.000
pairs = [["Y1", "Y2"]]
