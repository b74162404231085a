description = "Cnt.b set one grid step under the table in the rule JSON"
expect = "problem"
message = ["Cnt.b", "table 0.18", "deck 0.175"]

[[edit]]
kind = "json"
file = "rule_decks/sg13g2_tech_default.json"
key = "Cnt_b"
value = 0.175
