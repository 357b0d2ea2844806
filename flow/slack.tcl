# SLACK OF THE ROUTED SEQUENCER AT EACH CORNER
set results $::env(RESULTS_DIR)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

# One line a corner and check, read by anntrim.flow.
foreach corner {slow fast} {
  foreach {check kind} {setup max hold min} {
    puts [format "slack %s %s %.4f" $corner $check [worst_slack -corner $corner -$kind]]
  }
}
exit
