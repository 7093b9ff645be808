* tap_1 in the form of an extracted netlist: ties only, so no devices, and one wiring capacitor
.subckt tap_1 VDD VSS
Cw0 VDD VSS 0.1f
.ends tap_1
