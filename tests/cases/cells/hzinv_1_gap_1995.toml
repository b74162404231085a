cell = "hzinv_1"
kind = "row"
tracks = 9
pair_gap = 1.995
pairs = [["Y1", "Y2"]]
