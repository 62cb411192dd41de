# A tie cell beside some cells breaks npc.2 in the kit's rules, so every conb_1 is given one
# site of room on each side. Sourced ahead of each legalisation, because the padding lives in
# the session and not in the database.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
