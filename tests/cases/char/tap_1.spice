* tap_1 as signoff extract writes it: ties only, so no devices
.subckt tap_1 VDD VSS
Cw0 VDD VSS 7.904e-17
.ends tap_1
