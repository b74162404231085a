description = "Cnt.f changed to 0.105 in both the code and the description of the maximal deck"
expect = "problem"
message = ["Cnt.f", "table 0.11", "deck 0.105"]

[[edit]]
kind = "regex"
file = "rule_decks/sg13g2_maximal.drc"
pattern = 'ext_separation\(GP_Nsram, 0\.11\.um\)'
replacement = 'ext_separation(GP_Nsram, 0.105.um)'
count = 1

[[edit]]
kind = "regex"
file = "rule_decks/sg13g2_maximal.drc"
pattern = '"Min\. Cont on Activ space to GatPoly = 0\.11"'
replacement = '"Min. Cont on Activ space to GatPoly = 0.105"'
count = 1
