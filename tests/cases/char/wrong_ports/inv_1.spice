* inv_1 whose output has another name
.subckt inv_1 A Z VDD VSS
X0 Z A VSS VSS sg13_lv_nmos w=0.52u l=0.13u
X1 Z A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
.ends inv_1
