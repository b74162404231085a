description = "Cnt.f literal changed in the maximal deck code while its description still says 0.11"
expect = "error"
message = ["Cnt.f", "garbled", "0.11", "0.105"]

[[edit]]
kind = "regex"
file = "rule_decks/sg13g2_maximal.drc"
pattern = 'ext_separation\(GP_Nsram, 0\.11\.um\)'
replacement = 'ext_separation(GP_Nsram, 0.105.um)'
count = 1
