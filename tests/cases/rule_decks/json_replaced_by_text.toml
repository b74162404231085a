description = "Rule JSON replaced by plain text"
expect = "error"
message = ["sg13g2_tech_default.json", "not valid JSON"]

[[edit]]
kind = "regex"
file = "rule_decks/sg13g2_tech_default.json"
pattern = '\A[\s\S]*\Z'
replacement = 'drc_rules: none'
count = 1
