# Colser released instances

# Let clock tree synthesis rewire the clock buffers of the HZ flip-flops
puts "flow: releasing clock_copy1 and clock_copy2"
unset_dont_touch [get_cells {clock_copy1 clock_copy2}]
