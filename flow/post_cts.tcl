# ----------------------------------------------------------------------
# post_cts.tcl   timing repair on the built clock tree
# ----------------------------------------------------------------------

# The SDC is read again so that port budgets count from the tree
set ::clock_tree_built 1
source $::env(SHRYDO_SDC)
estimate_parasitics -placement

repair_timing_helper

# conb_1 beside some cells breaks npc.2 in the GDS, so it is padded
# before the last legalisation
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
detailed_placement
check_placement -verbose
