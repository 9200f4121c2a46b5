# Metal2 and Metal3 carry every pin's via and most of the wire, which leaves the detailed router hundreds of
# spacing faults to mend on Metal2. A tighter adjustment there moves longer routes up to Metal4 and Metal5.
set_global_routing_layer_adjustment Metal2-Metal3 0.6
set_global_routing_layer_adjustment Metal4-Metal5 0.3
