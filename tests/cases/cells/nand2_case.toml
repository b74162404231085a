cell = "nand2_case"
kind = "row"
tracks = 9
pairs = []
unpaired = "an unhardened gate that exercises the router"
