# Timing of the routed sequencer at one corner, with that corner's Liberty alone

read_liberty $::env(SEQ_LIBERTY)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# anything check_setup prints leaves some path untimed
check_setup -verbose > $::env(SEQ_CHECK)

report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
