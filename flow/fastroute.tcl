# ==============================================================================
# fastroute.tcl            global routing layers and their adjustments
# ==============================================================================

# met1 and met2 are cut harder than the platform's 0.2, because the detailed
# router met thousands of met1 shorts beside the cells' pins when the global
# routes crowded the two lowest layers.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
