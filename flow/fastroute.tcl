# Global routing layers for abalun_ctrl

# Reserve met1 for the cells' pins
# The kit's cells leave little room on met1 beside their rails, and with the platform's 0.2 the
# global router put 43 % of the demand there, which the detailed router could not place.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
