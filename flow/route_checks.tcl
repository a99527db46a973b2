read_db $::env(FLOW_RESULTS)/6_final.odb

# final layout with its fill, since the router's own report comes before it
drt::check_drc -output_file drc.rpt
set antenna_nets [check_antennas -report_file antennas.rpt]
puts "antenna_nets $antenna_nets"
