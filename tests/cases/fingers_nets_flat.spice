* Flat extraction with one drain strip left unwired, on a net of its own
.subckt sw d g s b
X0 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u
X1 s g d b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 a_472_n200# g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
C0 d s 1.2f
C1 a_472_n200# s 0.3f
.ends
