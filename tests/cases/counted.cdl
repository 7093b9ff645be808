* counting case for hatch_sizer.netlist.count_transistors
.SUBCKT other A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ENDS

.subckt counted A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=2 m=2
MP0 Y A VDD VDD sg13_lv_pmos w=1.56u l=0.13u
+ ng=2
* a comment between continuation lines
+ m=2
XP1 Y A VDD VDD sg13_lv_pmos w=0.78u l=0.13u m=2
MP2 Y A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
* MP3 Y A VDD VDD sg13_lv_pmos w=0.78u l=0.13u m=5
R0 A Y 1k
.ends counted
