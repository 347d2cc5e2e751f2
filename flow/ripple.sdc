# ==============================================================================
# ripple.sdc  wake counter stage clocks, for sign-off timing
# ==============================================================================
# Each later stage of the wake counter is clocked by the inverted output of
# the stage before, which rises on every other edge of that stage's clock.
# The clocks sit on the stages' clock pins, because the inverted outputs are
# data to their own stages too. These clocks are read only by the timing
# after the flow, because its clock tree synthesis crashes on them.
for {set stage 0} {$stage < 5} {incr stage} {
    set pins {}
    foreach pin [get_pins -of_objects [get_nets "count_n\[$stage\]"]] {
        if {[get_property $pin lib_pin_name] eq "CLK"} { lappend pins $pin }
    }
    create_generated_clock -name count_$stage -source [get_ports CLK] -divide_by [expr {2 << $stage}] $pins
}

# The later stages are held in reset until run rises, so no edge of their
# clocks comes near its release.
set_false_path -from [get_clocks clk] -to [get_clocks count_*]

# A later stage toggles only after the first stage has fallen, so RDY, the
# AND of every stage, stays low across it. RDY rises only on the first
# stage's own edge, which is timed on clk.
set_false_path -from [get_clocks count_*] -to [get_ports RDY]
