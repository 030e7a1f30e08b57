# A tap_1 also ends every row, because a row cell relies on its neighbour's n-well for the
# overlap of its edge p-diffusion.
tapcell -distance $block(tap_distance) -tapcell_master $flow(tap) -endcap_master $flow(tap)
