* Flat netlist of three parallel fingers, Magic's diffusion all on the first
.subckt switch_flat d g s b
X0 d g s b sg13_lv_nmos ad=1.06p pd=7.06u as=0.76p ps=4.76u w=2u l=0.13u
X1 s g d b sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u
X2 d g s b sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u
X3 d g s b sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.18u
C0 d s 0.5f
.ends
