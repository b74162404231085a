# Colser kept instances

# Keep the clock buffers of the HZ flip-flops through placement
# The timing-driven global placement removes every buffer that is not marked, and clock tree
# synthesis stops on a marked one, so flow/release.tcl clears the mark before it.
puts "flow: keeping clock_copy1 and clock_copy2"
set_dont_touch [get_cells {clock_copy1 clock_copy2}]
