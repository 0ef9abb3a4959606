# Global route layers for pll_top. The stock 0.2 cut on every layer left the detailed route with thousands of
# met1 shorts on the small multi-input cells, so met1, which the cells' own pins crowd, keeps 40 % of its tracks
# for the global route ('Design failures', Logic flow).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.6

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
