* Junctions of the VGA core's wells, placed beside the drawn core
* The kit's Magic rules extract no n-well to substrate or p-well to deep n-well diode, and a
* C-only extraction carries no leakage, so these stay schematic devices on the core's ports,
* each at its drawn area and perimeter, as in aeg_lna_wells.
* no corner sets these junction multipliers, so they are nominal
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult=1 sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult=1
.param sky130_fd_pr__model__parasitic__diode_ps2dn__ajunction_mult=1 sky130_fd_pr__model__parasitic__diode_ps2dn__pjunction_mult=1
.subckt aeg_vga_wells inn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 out vref vdd vss

* string wells to the substrate, one well a node
DW0 vss inn sky130_fd_pr__model__parasitic__diode_ps2nw area=1.49 pj=5.22 $ end well, one diode and its tap, 0.84 x 1.77 um
DW1 vss n1 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ two diodes and a tap, 0.84 x 2.77 um
DW2 vss n2 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW3 vss n3 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW4 vss n4 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW5 vss n5 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW6 vss n6 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW7 vss n7 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW8 vss n8 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW9 vss n9 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW10 vss n10 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW11 vss n11 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW12 vss n12 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW13 vss n13 sky130_fd_pr__model__parasitic__diode_ps2nw area=2.33 pj=7.22 $ as DW1
DW14 vss out sky130_fd_pr__model__parasitic__diode_ps2nw area=1.49 pj=5.22 $ as DW0

* settle switch's isolated p-well (at vref) and its deep n-well (at vdd)
* Plain diodes of the kit's parasitic models: the kit's pw2dn subcircuit has a 9e-10 Ohm series
* resistance that left vref's operating point 6 mV off.
DPW vref vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=5.2 pj=9.2 $ 2.6 x 2.0 um p-well inside the n-well ring
DDN vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=18.92 pj=17.44 $ 4.66 x 4.06 um deep n-well
.ends aeg_vga_wells
