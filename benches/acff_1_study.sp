* acff_1 study schematic, sg13_lv devices, for the benches
*
* Internal nodes: d1 = !D, d2 = D, master m and mb (inverter outputs ma and
* mba), slave s and sb.
*
* AC element gates. On a write of D = 1, m rises through XPW1 while XNB holds
* it at 0 through ACB, and mb falls through XPW2 while XPA holds it at 1
* through ACA. ACB must then pass 0 poorly (PMOS on, NMOS off, gate low), so
* its gates take d1. ACA must pass 1 poorly (NMOS on, PMOS off, gate high), so
* its gates take d2. A write of D = 0 flips both and gives the same pairing.
* Once the new value is in, each element passes the held level well.
*
* mm = 0 turns mismatch off in the kit's *_mismatch libraries.

.subckt acff_1_study D CLK Q VDD VSS
+ wn_in=0.30u wp_in=0.45u
+ wp_write=0.50u
+ wn_master=0.30u wp_master=0.45u
+ wn_ac=0.15u wp_ac=0.15u l_ac=0.13u
+ wn_transfer=0.30u
+ wn_slave=0.15u wp_slave=0.15u l_slave=0.26u
+ wn_out=0.42u wp_out=0.64u
+ mm=1

* input buffer
XNI1 d1 D VSS VSS sg13_lv_nmos w={wn_in} l=0.13u ng=1 m=1 mm_ok={mm}
XPI1 d1 D VDD VDD sg13_lv_pmos w={wp_in} l=0.13u ng=1 m=1 mm_ok={mm}
XNI2 d2 d1 VSS VSS sg13_lv_nmos w={wn_in} l=0.13u ng=1 m=1 mm_ok={mm}
XPI2 d2 d1 VDD VDD sg13_lv_pmos w={wp_in} l=0.13u ng=1 m=1 mm_ok={mm}

* master write, CLK low
XPW1 m CLK d2 VDD sg13_lv_pmos w={wp_write} l=0.13u ng=1 m=1 mm_ok={mm}
XPW2 mb CLK d1 VDD sg13_lv_pmos w={wp_write} l=0.13u ng=1 m=1 mm_ok={mm}

* master inverters
XNA ma m VSS VSS sg13_lv_nmos w={wn_master} l=0.13u ng=1 m=1 mm_ok={mm}
XPA ma m VDD VDD sg13_lv_pmos w={wp_master} l=0.13u ng=1 m=1 mm_ok={mm}
XNB mba mb VSS VSS sg13_lv_nmos w={wn_master} l=0.13u ng=1 m=1 mm_ok={mm}
XPB mba mb VDD VDD sg13_lv_pmos w={wp_master} l=0.13u ng=1 m=1 mm_ok={mm}

* AC elements
XNACA mb d2 ma VSS sg13_lv_nmos w={wn_ac} l={l_ac} ng=1 m=1 mm_ok={mm}
XPACA mb d2 ma VDD sg13_lv_pmos w={wp_ac} l={l_ac} ng=1 m=1 mm_ok={mm}
XNACB m d1 mba VSS sg13_lv_nmos w={wn_ac} l={l_ac} ng=1 m=1 mm_ok={mm}
XPACB m d1 mba VDD sg13_lv_pmos w={wp_ac} l={l_ac} ng=1 m=1 mm_ok={mm}

* slave write, CLK high
XNT1 s CLK m VSS sg13_lv_nmos w={wn_transfer} l=0.13u ng=1 m=1 mm_ok={mm}
XNT2 sb CLK mb VSS sg13_lv_nmos w={wn_transfer} l=0.13u ng=1 m=1 mm_ok={mm}

* slave keepers
XNS1 sb s VSS VSS sg13_lv_nmos w={wn_slave} l={l_slave} ng=1 m=1 mm_ok={mm}
XPS1 sb s VDD VDD sg13_lv_pmos w={wp_slave} l={l_slave} ng=1 m=1 mm_ok={mm}
XNS2 s sb VSS VSS sg13_lv_nmos w={wn_slave} l={l_slave} ng=1 m=1 mm_ok={mm}
XPS2 s sb VDD VDD sg13_lv_pmos w={wp_slave} l={l_slave} ng=1 m=1 mm_ok={mm}

* output
XNQ Q sb VSS VSS sg13_lv_nmos w={wn_out} l=0.13u ng=1 m=1 mm_ok={mm}
XPQ Q sb VDD VDD sg13_lv_pmos w={wp_out} l=0.13u ng=1 m=1 mm_ok={mm}
.ends acff_1_study
