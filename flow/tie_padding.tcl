# ==========================================================================
# tie_padding.tcl  one site of space each side of tie cells
# ==========================================================================

# conb_1 against some neighbours breaks the kit's npc.2 rule
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
