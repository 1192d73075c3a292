* Kit netlist of three cells, each with its pins in an order of its own

.subckt tk_inv Y A VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt tk_dff Q CLK D RESET_B VDD VSS
.ends

.subckt tk_mux X A0
+ A1 S VDD VSS
.ends
