# ==============================================================================
# unbuffer_clock.tcl  clock nets without a buffer tree
# ==============================================================================
# Each gated clock drives two or three flops a few um away, which the AND
# cell and the clock gate drive directly. A tree of buffers would only add
# their switching current at 100 MHz, so the buffers CTS inserts are taken
# out again before the clock is routed.

# remove_buffers with no cell takes out every buffer, so it runs only when
# CTS has inserted some.
if {[llength [get_cells -quiet clkbuf_*]] > 0} {
    remove_buffers clkbuf_*
}
