* Inverter pair and transmission gate, for a hand check of the stress rule
* Y = !A and W = A. The gate passes W to Z while ENB is low or EN is high, and R1 pulls Z low
* while it is off.
.subckt stress_pair A EN ENB Z VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP2 W Y VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XN2 W Y VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP3 Z ENB W VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XN3 Z EN W VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
R1 Z VSS 100k
.ends
