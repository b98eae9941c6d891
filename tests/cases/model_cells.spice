* two-level test netlist for the drawn-size parser
.subckt unit in out vss side=4u
Xd in in vss vss sg13_lv_nmos w=6u l=1u ng=2
Xc out in vss vss sg13_lv_nmos w=6u l=1u ng=2
Xcap in vss cap_cmim w={side} l={side}
.ends unit

.subckt pair vdd vss a b
Xone a b vss unit side=9u
Xtwo b a vss unit
Xp1 a a vdd vdd sg13_lv_pmos
+ w=16u l=0.4u ng=2
Xp2 b a vdd vdd sg13_lv_pmos w=16u l=0.4u ng=2
.ends pair
