# No buffer cell is drawn yet, and repair_design stops at once on a library without one
# (RSZ-0022). The block's nets are short and every instance must stay as written, so the
# resize step goes on without it.
proc repair_design_helper { } {
  puts "hatch_block: repair_design left out, the library has no buffer cell"
}

# There is no clock buffer either (clkbuf_4 is not drawn yet) and clock_tree_synthesis stops on
# that (RSZ-0110), so clk goes from its pin to the flops as one routed net.
proc clock_tree_synthesis { args } {
  puts "hatch_block: clock_tree_synthesis left out, the library has no clock buffer"
}
