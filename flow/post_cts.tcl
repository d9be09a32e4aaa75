# Hold repair alone after the tree, then legalisation.
repair_timing_helper -hold
detailed_placement
check_placement -verbose
