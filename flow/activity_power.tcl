# Power of the routed logic from its gate-level activity

read_liberty $::env(ACTIVITY_LIBERTY)
read_db $::env(ACTIVITY_ODB)
read_sdc $::env(ACTIVITY_SDC)
read_spef $::env(ACTIVITY_SPEF)

# Give each clock the mean period it ran at in the simulation. Clock pins take their activity from the
# clock's period, not from the VCD, so the SDC's fastest CNT_CLK would overstate the clock tree's power.
foreach {clock period} $::env(ACTIVITY_CLOCKS) {
  create_clock -name $clock -period $period [get_ports $clock]
}
set_propagated_clock [all_clocks]

read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)
report_activity_annotation
puts "report_power"
report_power -digits 5
