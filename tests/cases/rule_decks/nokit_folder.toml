description = "Deck asked for under a kit folder that does not exist"
expect = "error"
folder = "nokit/libs.tech/klayout/tech/drc"
message = ["deck folder not found", "nokit"]
