* Two-level netlist with footprints worked by hand (layout/area.py's rules)
* nfet w=2 l=1: (1 + 1.0) x (2 + 0.6) = 5.2 um2
* three 2 x 2 MIM units, mult and m both 3: 3 x 3.2 x 3.2 = 30.72 um2
* high_po w=0.35 l=10: 1.75 x 14 = 24.5 um2
.subckt leaf a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=3 m=3
CW a vss 5f
.ends leaf

.subckt top a b vss
XL1 a b vss leaf
XL2 b a vss leaf
XR1 a b vss sky130_fd_pr__res_high_po w=0.35
+ l=10
.ends top
