# TIE CELL PADDING
# conb_1 beside some cells breaks the rule npc.2 in the GDS, so every legalisation keeps
# one free site on each side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
