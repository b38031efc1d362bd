set results $::env(TRIMCTL_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(TRIMCTL_SLOW_LIB)
read_liberty -corner fast $::env(TRIMCTL_FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

foreach corner {slow fast} {
  foreach path {max min} {
    puts "== corner $corner path_delay $path"
    report_checks -path_delay $path -corner $corner -format end
  }
}
puts "== end"
