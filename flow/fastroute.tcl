# ============================================================================
# fastroute.tcl    global routing layers of rx_logic on sky130hd
# ============================================================================

# met1 and met2 hold the cell pins, and with the kit's 0.2 adjustment on every
# layer the global router put 55 % of their capacity to use against 15 to 24 %
# on met3 and met4, and the detailed router began with about 19000 violations.
# Less room on the two lower layers moves the longer nets up: the global
# router then used about 66 % of met1 and met2 and 35 to 40 % of met3 and
# met4, and the detailed router began with about 12500 violations instead of
# about 20000 and cleared them in eight passes instead of nine, in about
# 2200 s instead of 3100 s, with other flow runs sharing the machine.
set_global_routing_layer_adjustment met1 0.45
set_global_routing_layer_adjustment met2 0.35
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
