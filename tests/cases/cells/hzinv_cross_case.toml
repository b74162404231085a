cell = "hzinv_cross_case"
kind = "row"
tracks = 9
pairs = [["Y1", "Y2"]]
