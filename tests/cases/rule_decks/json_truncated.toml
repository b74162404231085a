description = "Rule JSON cut off after its first lines"
expect = "error"
message = ["sg13g2_tech_default.json", "not valid JSON"]

[[edit]]
kind = "truncate"
file = "rule_decks/sg13g2_tech_default.json"
keep = 200
