cell = "tgmux2_case"
kind = "row"
tracks = 9
pairs = []
unpaired = "an unhardened gate, a generator case"
