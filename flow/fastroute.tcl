# Global routing for iselda_cal (FASTROUTE_TCL): signals on Metal2..Metal5, 30 % of each layer's capacity
# held back so that detailed routing finds room beside the cells' pins.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
