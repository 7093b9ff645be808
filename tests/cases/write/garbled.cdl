* acssff_1 cut short: the first device has lost its bulk node
.SUBCKT acssff_1 D CLK Q VDD VSS
MNI1 d1 D VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPI1 d1 D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ENDS
