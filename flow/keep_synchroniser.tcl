#------------------------------------------------------------------------------
# keep_synchroniser.tcl   No cell between the synchroniser flops
#------------------------------------------------------------------------------
# Hold repair put a delay cell between sync1 and sync2, which shortens the time that sync1 has
# to resolve. The net is kept as synthesised, and its hold slack is judged after routing.
set_dont_touch [get_nets sync1]
