cell = "cinvlatch_case"
kind = "row"
tracks = 9
pair_gap = 2.0
pairs = []
unpaired = "an unhardened gate, a generator case"
