description = "NW.c block deleted from the maximal deck"
expect = "problem"
message = ["NW.c", "table 0.31", "missing"]

[[edit]]
kind = "regex"
file = "rule_decks/sg13g2_maximal.drc"
pattern = '^-> do\n.*\nend\.\(\)\.output\("NW\.c",.*\n'
replacement = ''
count = 1
