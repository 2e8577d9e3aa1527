# Global routing: signal layers Metal2 to Metal5, each with 30 % of its capacity held back
# (the platform holds back 5 %). With these tracks, sign-off's notes saw routing take a third
# of the time; not measured against the platform's settings here.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
