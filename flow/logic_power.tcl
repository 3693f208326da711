# -----------------------------------------------------------------------------
# logic_power.tcl: OpenSTA power of the synthesised hawq_logic
# -----------------------------------------------------------------------------

# Inputs from the environment
set netlist   $::env(HAWQ_NETLIST)
set libraries $::env(HAWQ_LIBERTY)
set period_ns $::env(HAWQ_CKL_PERIOD_NS)

# The ASAP7 libraries are in ps and fF
set ckl_period [expr {$period_ns * 1000.0}]
set ref_period 2000.0
set word_period 2000.0

# Design
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design hawq_logic

# Clocks
create_clock -name ckl -period $ckl_period [get_ports ckl]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name ckword -period $word_period [get_ports ckword]
set_clock_groups -asynchronous -group ckl -group ref_clk -group ckword

# Activity is left at the OpenSTA defaults, 0.1 on the data inputs and each
# register output propagated from its clock.
report_power > $::env(HAWQ_REPORT)

# Total power in W, as internal, switching, leakage and total
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts [format "total_power_w %.6e" $total]
