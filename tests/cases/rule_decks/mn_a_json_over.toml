description = "Metal(n) width set one grid step over the table, seen through the M#{met_no} loop"
expect = "problem"
message = ["M2.a", "table 0.2", "deck 0.205"]

[[edit]]
kind = "json"
file = "rule_decks/sg13g2_tech_default.json"
key = "Mn_a"
value = 0.205
