# OpenSTA stage report of a chain

# check the environment, which sta/dcalc.tcl takes in the Liberty's time and capacitance units:
#   CHAIN_LIB_DIR     the corner's Liberty folder; every *.lib in it is read
#   CHAIN_VERILOG     the chain, top module CHAIN_TOP, ports CHAIN_IN and CHAIN_OUT
#   CHAIN_ARCS        stage arcs in path order, as pin pairs: "u1/A u1/Y u2/A u2/Y ..."
#   CHAIN_SLEW_RISE   input transition of a rising input (the library's slew thresholds)
#   CHAIN_SLEW_FALL   input transition of a falling input
#   CHAIN_LOAD        fixed load on CHAIN_OUT
#   CHAIN_DIGITS      digits of every report
#   CHAIN_CASE        optional: case analysis as port or pin and value, "a2 1 u1/B1 0"
#   CHAIN_VARIABLES   optional: OpenSTA variables as name and value, "sta_cond_default_arcs_enabled 0"
# Run it from the project root as `sta -no_init -no_splash -exit sta/dcalc.tcl`. Each report follows a line
# "chain: ..." naming it, and yocin.sta parses every line of the output.
foreach var {CHAIN_LIB_DIR CHAIN_VERILOG CHAIN_TOP CHAIN_IN CHAIN_OUT CHAIN_ARCS
             CHAIN_SLEW_RISE CHAIN_SLEW_FALL CHAIN_LOAD CHAIN_DIGITS} {
  if {![info exists ::env($var)]} {
    error "chain: $var is not set"
  }
}
set digits $::env(CHAIN_DIGITS)

# read every Liberty and link the chain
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

# read the optional lists, empty when unset
foreach {var list} {CHAIN_CASE case CHAIN_VARIABLES variables} {
  set $list [expr {[info exists ::env($var)] ? $::env($var) : ""}]
  if {[llength [set $list]] % 2 != 0} {
    error "chain: $var is not name and value pairs: [set $list]"
  }
}

# set the OpenSTA variables; OpenSTA refuses a value out of its range
foreach {name value} $variables {
  if {![string match sta_* $name] || ![info exists ::$name]} {
    error "chain: CHAIN_VARIABLES names no OpenSTA variable $name"
  }
  set ::$name $value
}

# set case analysis on each port or pin
foreach {name value} $case {
  if {$value ni {0 1}} {
    error "chain: CHAIN_CASE sets $name to $value, not 0 or 1"
  }
  set objects [get_ports -quiet $name]
  if {[llength $objects] == 0} {
    set objects [get_pins -quiet $name]
  }
  if {[llength $objects] == 0} {
    error "chain: CHAIN_CASE names no port or pin $name"
  }
  set_case_analysis $value $objects
}

# report the units of every value, the first Liberty's
puts "chain: units"
report_units

# set the input transitions and the output load
set in [get_ports $::env(CHAIN_IN)]
set out [get_ports $::env(CHAIN_OUT)]
set_input_transition -rise $::env(CHAIN_SLEW_RISE) $in
set_input_transition -fall $::env(CHAIN_SLEW_FALL) $in
set_load $::env(CHAIN_LOAD) $out

# clock a chain whose first arc starts at a register's clock pin
# OpenSTA times a register's clock-to-output arc only from a clock. A propagated clock on the input port keeps
# the port's transition at the clock pin. The period is any: every path ends at an output port without a
# required time.
set first_from [get_pins [lindex $::env(CHAIN_ARCS) 0]]
set first_to [get_pins [lindex $::env(CHAIN_ARCS) 1]]
set clocked [get_property $first_from is_register_clock]
if {$clocked} {
  create_clock -name $::env(CHAIN_IN) -period 1000 $in
  set_propagated_clock [get_clocks $::env(CHAIN_IN)]
}

# report each stage arc in max and min analysis
# report_dcalc prints both edges and one arc set per timing group, so a cell with `when` groups prints several.
# The lookup's total_output_net_capacitance is the net's load. OpenSTA loads a pin by its
# rise_capacitance_range on a rising net and fall_capacitance_range on a falling one, the top in max
# analysis and the bottom in min.
foreach {from to} $::env(CHAIN_ARCS) {
  foreach analysis {max min} {
    puts "chain: dcalc $from $to $analysis"
    report_dcalc -from [get_pins $from] -to [get_pins $to] -$analysis -digits $digits
  }
}

# report the path per input edge and analysis
# A clocked chain's path starts at the clock's rise and takes each edge of the register's output in turn. The
# expanded clock shows the input port with its load.
foreach edge {rise fall} {
  foreach analysis {max min} {
    puts "chain: path $edge $analysis"
    if {$clocked} {
      report_checks -unconstrained -rise_from $first_from -${edge}_through $first_to -to $out \
        -path_delay $analysis -fields {slew cap} -digits $digits -format full_clock_expanded
    } else {
      report_checks -unconstrained -${edge}_from $in -to $out -path_delay $analysis -fields {slew cap} \
        -digits $digits
    }
  }
}
puts "chain: end"
