# Times the routed design at one corner: that corner's Liberty alone, the routed parasitics and
# the project's SDC with clocks propagated and 5 % derates. Writes the worst setup and hold paths.
foreach lib $::env(SAR_LIBS) { read_liberty $lib }
read_db $::env(SAR_ODB)
read_spef $::env(SAR_SPEF)
set ::clock_tree_built 1
source $::env(SAR_SDC)
# the SDC's loads are timed right only once the parasitics are read again
read_spef $::env(SAR_SPEF)
set_propagated_clock [all_clocks]
foreach {side factor} {-early 0.95 -late 1.05} {
    set_timing_derate $side -cell_delay $factor
    set_timing_derate $side -net_delay $factor
}

sta::redirect_file_begin $::env(SAR_REPORT)
sta::report_line "corner $::env(SAR_CORNER)"
report_units
sta::report_line "== setup"
report_checks -path_delay max -group_path_count 3 -digits 4
sta::report_line "== hold"
report_checks -path_delay min -group_path_count 3 -digits 4
sta::redirect_file_end
