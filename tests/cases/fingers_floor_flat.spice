* Flat netlist of three parallel fingers, Magic's diffusion all on the first, and a device on
* another gate whose diffusion Magic gave to its neighbours
.subckt switch_flat d g s b
X0 d g s b sg13_lv_nmos ad=1.06p pd=7.06u as=0.76p ps=4.76u w=2u l=0.13u
X1 s g d b sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u
X2 d g s b sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u
X3 d g2 s b sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u
C0 d s 0.5f
C1 g2 b 0.1f
.ends
