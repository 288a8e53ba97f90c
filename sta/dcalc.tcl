# OpenSTA on an A3 chain (architecture 5.12): report_dcalc for each stage arc and edge, and the
# unconstrained path delay in -> out per input edge, each in max and in min analysis.
# OpenSTA takes a pin's load from rise/fall_capacitance_range where the Liberty has them: the top in max
# analysis, the bottom in min (design review F1); a rising net takes the rise range.
#
# Run by yocin.sta.run_dcalc (the chain bench's post script, once a chain), from the project root:
#   sta -no_init -no_splash -exit sta/dcalc.tcl
# with, in the environment (values in the Liberty's time and capacitance units):
#   CHAIN_LIB_DIR     the corner's Liberty folder; every *.lib in it is read
#   CHAIN_VERILOG     the chain (sta/chains/<name>.v), top module CHAIN_TOP, ports CHAIN_IN and CHAIN_OUT
#   CHAIN_ARCS        stage arcs in path order, as pin pairs: "u1/A u1/Y u2/A u2/Y ..."
#   CHAIN_SLEW_RISE   input transition of a rising input (the library's slew thresholds)
#   CHAIN_SLEW_FALL   input transition of a falling input
#   CHAIN_LOAD        fixed load on CHAIN_OUT
#   CHAIN_DIGITS      digits of every report
# Each report follows a line "chain: ..." naming it; the post script parses every line of the output.

foreach var {CHAIN_LIB_DIR CHAIN_VERILOG CHAIN_TOP CHAIN_IN CHAIN_OUT CHAIN_ARCS
             CHAIN_SLEW_RISE CHAIN_SLEW_FALL CHAIN_LOAD CHAIN_DIGITS} {
  if {![info exists ::env($var)]} {
    error "chain: $var is not set"
  }
}
set digits $::env(CHAIN_DIGITS)

set libs [lsort [glob -nocomplain -directory $::env(CHAIN_LIB_DIR) *.lib]]
if {[llength $libs] == 0} {
  error "chain: no Liberty file in $::env(CHAIN_LIB_DIR)"
}
foreach lib $libs {
  puts "chain: read_liberty [file tail $lib]"
  read_liberty $lib
}
read_verilog $::env(CHAIN_VERILOG)
link_design $::env(CHAIN_TOP)

# the units every value below is given and reported in: the first Liberty's
puts "chain: units"
report_units

set in [get_ports $::env(CHAIN_IN)]
set_input_transition -rise $::env(CHAIN_SLEW_RISE) $in
set_input_transition -fall $::env(CHAIN_SLEW_FALL) $in
set_load $::env(CHAIN_LOAD) [get_ports $::env(CHAIN_OUT)]

# report_dcalc prints both edges of an arc, one arc set per timing group (a cell with `when` groups: several);
# the lookup's total_output_net_capacitance is the net's load
foreach {from to} $::env(CHAIN_ARCS) {
  foreach analysis {max min} {
    puts "chain: dcalc $from $to $analysis"
    report_dcalc -from [get_pins $from] -to [get_pins $to] -$analysis -digits $digits
  }
}

foreach edge {rise fall} {
  foreach analysis {max min} {
    puts "chain: path $edge $analysis"
    report_checks -unconstrained -${edge}_from $in -to [get_ports $::env(CHAIN_OUT)] \
      -path_delay $analysis -fields {slew cap} -digits $digits
  }
}
puts "chain: end"
