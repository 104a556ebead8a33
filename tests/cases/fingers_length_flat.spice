* Flat extraction with one finger of a parallel group drawn at another length
.subckt sw d g s b
X0 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u
X1 s g d b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.15u
C0 d s 1.2f
.ends
