cell = "hzinv_1"
kind = row
tracks = [9
