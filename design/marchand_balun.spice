* Lumped Marchand balun for the 180-degree bit
.subckt marchand_balun in out_plus out_minus vss
.param f0=28e9 q=15

* first section, primary in to mid, secondary out_plus to vss
lp1 in p1 182p   $ windings and capacitors fitted together for balance alone and for loss and match with the SPDT
rp1 p1 mid {6.283185307*f0*182p/q}   $ every winding loss set for Q = 15 at 28 GHz
ls1 out_plus s1 123p   $ fitted with lp1
rs1 s1 vss {6.283185307*f0*123p/q}   $ Q = 15 at 28 GHz
k1 lp1 ls1 0.75   $ realistic for stacked on-chip windings

* second section, primary mid to the open end, secondary vss to out_minus
lp2 mid p2 191p   $ fitted with lp1
rp2 p2 far {6.283185307*f0*191p/q}   $ Q = 15 at 28 GHz
ls2 vss s2 126p   $ fitted with lp1
rs2 s2 out_minus {6.283185307*f0*126p/q}   $ Q = 15 at 28 GHz
k2 lp2 ls2 0.75   $ same windings as k1

* shunt capacitors, bottom plate on vss
xcfar far vss cap_cmim w=8.78u l=8.78u   $ 117 fF at the open end of the primary
xcplus out_plus vss cap_cmim w=10.69u l=10.69u   $ 173 fF, fitted with lp1
xcminus out_minus vss cap_cmim w=10.5u l=10.5u   $ 167 fF, a little under xcplus to balance the outputs

* wire loads
xwin in vss cparasitic c=3f
xwmid mid vss cparasitic c=3f
xwfar far vss cparasitic c=3f
xwplus out_plus vss cparasitic c=3f
xwminus out_minus vss cparasitic c=3f
.ends marchand_balun
