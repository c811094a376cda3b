# Round layer values for hand calculations
set_layer_rc -layer M1 -resistance 0.1 -capacitance 1e-10
set_layer_rc -layer M2 -resistance 0.05 -capacitance 0.2
set_layer_rc -layer M3 -resistance 0.04 -capacitance 0.15

set_layer_rc -via V1 -resistance 0.02
set_layer_rc -via V2 -resistance 0.03
