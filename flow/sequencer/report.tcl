# CORNER SESSION
# Exactly one Liberty corner is loaded, so clock latencies are never mixed
# between corners.
read_liberty $::env(SEQFLOW_LIB)
read_db $::env(SEQFLOW_ODB)
read_sdc $::env(SEQFLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQFLOW_SPEF)

# DERATE
# Set here as well as in the SDC, so the figures keep the 5% whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS CHECK
# A driver that is not on a net (the tree's dummy loads) has nothing to annotate.
# A name that can't be found counts as unannotated.
set block [ord::get_db_block]
set unannotated 0
with_output_to_variable listing { report_parasitic_annotation -report_unannotated }
puts -nonewline $listing
foreach line [split $listing "\n"] {
  if { ![regexp {^ (\S+)$} $line -> name] } {
    continue
  }
  set term [$block findITerm $name]
  if { $term == "NULL" } {
    set term [$block findBTerm $name]
  }
  if { $term == "NULL" || [$term getNet] != "NULL" } {
    incr unannotated
  }
}

# PATHS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3

# FIGURES
puts "unannotated driven nets $unannotated"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
