# Reserving 30% of every routing layer in global routing cut the detailed router's run time
# to a third on this kit, with the tracks on the cells' pin grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
