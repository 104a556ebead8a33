* One generator device of four fingers whose strip S3 was left unwired
.subckt sg13_lv_nmos_NETS G B D0 S1 D2 D4
X0 S1 G D0 B sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X1 D2 G S1 B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 S3 G D2 B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X3 D4 G S3 B sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u
C0 D0 S1 0.63325f
C1 S1 D2 0.63325f
C2 D2 S3 0.63325f
C3 S3 D4 0.63325f
.ends

.subckt switch_nets d g s b
Xm1 g b d s d d sg13_lv_nmos_NETS
C0 d s 0.18108f
.ends
