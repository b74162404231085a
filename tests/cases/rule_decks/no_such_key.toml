description = "Cnt.b block reads a key the rule JSON does not have"
expect = "error"
message = ["Cnt.b", "NoSuchKey", "not in"]

[[edit]]
kind = "regex"
file = "rule_decks/feol/5_14_cont.drc"
pattern = "drc_rules\\['Cnt_b'\\]"
replacement = "drc_rules['NoSuchKey']"
count = 1
