# ----------------------------------------------------------------------------
# report.tcl: read sar_ctrl's routed design at one corner alone (flow/run.sh runs it once a corner)
# ----------------------------------------------------------------------------
# one Liberty, parasitics extracted from the routing with the platform's OpenRCX rules and
# scaled by REPORT_RC (1.11 at slow, 0.89 at fast: max and min RC about 11 % from the rules'
# nominal, as sign-off's timing of IHP layouts takes them), the project's SDC with the tree
# built, clocks propagated. Writes REPORT_OUT:
#   setup = NS, hold = NS (worst slack, 5 % derate from the SDC), antenna_nets = N
# and stops with an error when a figure cannot be read.
read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)
source $::env(PLATFORM_DIR)/setRC.tcl
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
set rc $::env(REPORT_RC)
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
# OpenSTA times with the extracted RC only once it reads it back as SPEF.
write_spef $::env(REPORT_SPEF)
read_spef $::env(REPORT_SPEF)

# Every driver with a load must carry extracted RC. Unused inputs (test, test_code) and the
# tree's dummy loads drive nothing and are left out.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set block [ord::get_db_block]
  if {[set slash [string last / $name]] >= 0} {
    set inst [$block findInst [string range $name 0 [expr {$slash - 1}]]]
    if {$inst eq "NULL"} { error "no instance for the driver $name" }
    set net [[$inst findITerm [string range $name [expr {$slash + 1}] end]] getNet]
  } else {
    set bterm [$block findBTerm $name]
    if {$bterm eq "NULL"} { error "no port for the driver $name" }
    set net [$bterm getNet]
  }
  # the net's pins and ports, less the driver itself
  set loads [expr {$net eq "NULL" ? 0 : [llength [$net getITerms]] + [llength [$net getBTerms]] - 1}]
  if {$loads > 0} { error "driver $name has $loads loads and no extracted RC" }
}
set ::clock_tree_built 1
read_sdc $::env(REPORT_SDC)

puts "--- check_setup"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
if {$setup >= 1e29 || $hold >= 1e29} { error "no constrained path: setup $setup, hold $hold" }
set setup_ns [expr {$setup * 1e9}]
set hold_ns  [expr {$hold * 1e9}]

set antenna [check_antennas -verbose]
if {![string is integer -strict $antenna]} { error "check_antennas returned '$antenna'" }

set f [open $::env(REPORT_OUT) w]
puts $f "corner = $::env(REPORT_CORNER)"
puts $f "setup = $setup_ns"
puts $f "hold = $hold_ns"
puts $f "antenna_nets = $antenna"
close $f
puts "setup = $setup_ns ns, hold = $hold_ns ns, antenna nets = $antenna"
