# timing repair against the built tree

# Port delays are read again so that they count from the tree's mean arrival, and the paths that
# pd and rst_n take through the request register's set arc are timed too.
set ::clock_tree_built 1
sta::set_preset_clr_arcs_enabled 1
source $::env(NOOFUSE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
