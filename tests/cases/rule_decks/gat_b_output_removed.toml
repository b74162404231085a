description = "Gat.b output line deleted from the main deck"
expect = "problem"
message = ["Gat.b", "table 0.18", "missing"]

[[edit]]
kind = "regex"
file = "rule_decks/feol/5_8_gatpoly.drc"
pattern = '^.*\.output\(.Gat\.b.*\n'
replacement = ''
count = 1
