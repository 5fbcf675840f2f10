# SIGNAL PINS
# All four on the south edge, on Metal2, west to east in the order of the top's wires. Each x is
# a multiple of 3.36 um, on both the 0.42 and the 0.48 um track grids.
place_pin -pin_name clk   -layer Metal2 -location {10.08 0.5} -pin_size {0.2 1.0}
place_pin -pin_name pd    -layer Metal2 -location {13.44 0.5} -pin_size {0.2 1.0}
place_pin -pin_name rst   -layer Metal2 -location {16.80 0.5} -pin_size {0.2 1.0}
place_pin -pin_name ready -layer Metal2 -location {20.16 0.5} -pin_size {0.2 1.0}
