# The tie cell beside some neighbours breaks npc.2 in the sky130 deck, so it gets one free
# site on each side at every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
