# conb_1 beside some cells breaks npc.2 in the GDS, so it keeps a site free on each
# side. Every step runs in a session of its own, so each one that legalises sets it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
