# Delays of the routed logic for its gate-level run

read_liberty $::env(ACTIVITY_LIBERTY)
read_db $::env(ACTIVITY_ODB)
read_sdc $::env(ACTIVITY_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ACTIVITY_SPEF)

# Icarus reads the dot divider and needs a typical value in every triple
write_sdf -divider . -include_typ $::env(ACTIVITY_SDF)
