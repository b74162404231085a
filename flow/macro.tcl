# Colser macro placement

# Place the HZ latch
# Set its VSS rail on a VSS row boundary, where the row below shares it, and its VDD rail
# under the VDD TopMetal1 strap at x 68.06 to 70.26 um, which the PDN joins to it.
puts "flow: placing latch (hzlat_1) at 53.76 41.58 R0"
place_macro -macro_name latch -location {53.76 41.58} -orientation R0 -exact
