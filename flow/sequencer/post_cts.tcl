# Sequencer repair after the tree

# Read the port budgets again, now against the built tree.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# repair both corners
repair_timing_helper

# legalise the new cells
detailed_placement
check_placement -verbose
