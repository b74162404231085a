cell = "nor2_yfirst_case"
kind = "row"
tracks = 9
pairs = []
unpaired = "an unhardened gate whose output comes first on its subcircuit line"
