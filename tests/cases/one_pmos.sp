* One PMOS of sg13g2_dfrbp_1 (XP2, the clock inverter), for the second simulation of the shift
.subckt one_pmos D G S B
XP2 D G S B sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends
