* three fingers of one device, the middle one flipped, a neighbour on another gate, a resistor and a cap
.subckt pair a b g h vssa
X0 a g tail vssa sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 tail g a vssa sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.5u pre_layout=0
X2 a g tail vssa sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X3 b h tail vssa sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X4 a b vssa rppd l=8.2u w=2u
C0 a vssa 1.5e-15
.ends
