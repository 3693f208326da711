# -----------------------------------------------------------------------------
# logic_power.tcl: OpenSTA pin loads and power of hawq_logic
# -----------------------------------------------------------------------------

# Inputs from the environment
set netlist   $::env(HAWQ_NETLIST)
set libraries $::env(HAWQ_LIBERTY)
set vcd       $::env(HAWQ_VCD)
set scope     $::env(HAWQ_SCOPE)

# Design
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design hawq_logic

# Load of each input on the pin that drives it, in fF
foreach port [get_ports -filter "direction == input"] {
  puts "port [get_full_name $port]"
  report_net [get_full_name $port]
}

# The clock inputs reach their flops through the clock tree, whose first
# buffer is the load on the pin once the block is placed.
puts "root_buffer_ff [get_property [get_lib_pins */BUFx4_ASAP7_75t_R/A] capacitance]"

if {$vcd eq ""} {
  exit
}

# Clocks, in ps
set ckl_period [expr {$::env(HAWQ_CKL_PERIOD_NS) * 1000.0}]
create_clock -name ckl -period $ckl_period [get_ports ckl]
create_clock -name ref_clk -period 2000.0 [get_ports ref_clk]
create_clock -name ckword -period 2000.0 [get_ports ckword]
set_clock_groups -asynchronous -group ckl -group ref_clk -group ckword

# Activity of the gate-level replay
read_vcd -scope $scope $vcd
set annotation [sta::redirect_string_begin; report_activity_annotation; sta::redirect_string_end]
puts $annotation
report_power > $::env(HAWQ_REPORT)

# Share of pins annotated from the file
# OpenSTA counts the unannotated pins as its pin count less the annotated
# ones, in unsigned arithmetic, so a total above the design's own pins is an
# underflow and fails.
set annotated 0
set total 0
set kinds {}
foreach line [split $annotation "\n"] {
  if {[regexp {^\s*(vcd|saif|input|unannotated)\s+(\d+)\s*$} $line -> kind count]} {
    if {$kind eq "vcd"} {
      set annotated [expr {$annotated + $count}]
    }
    set total [expr {$total + $count}]
    lappend kinds $kind
  }
}
set design_pins [expr {[llength [get_pins -hierarchical *]] + [llength [get_ports *]]}]
if {[lsearch $kinds vcd] < 0 || [lsearch $kinds unannotated] < 0} {
  puts stderr "the annotation report lacks its vcd or unannotated count"
  exit 1
}
if {$total == 0 || $total > $design_pins} {
  puts stderr "the annotation report counts $total pins of $design_pins"
  exit 1
}
puts [format "annotated_pct %.1f" [expr {100.0 * $annotated / $total}]]

# Total power in W, as internal, switching, leakage and total
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts [format "total_power_w %.6e" $total]
