* Variable-gain stage, gain (C0 + k Cu)/C2' = 0.75 (1 + k)
.include aeg_vga_core.spice
.include aeg_vga_wells.spice
.subckt aeg_vga in out vref g0 g1 g2 g3 settle vbp vcasn vdd vss
XST in out out vref g0 g1 g2 g3 settle vbp vcasn vdd vss aeg_vga_stage
.ends aeg_vga

* The stage with its op-amp's output (amp) apart from the feedback node (out), for the loop bench
.subckt aeg_vga_stage in amp out vref g0 g1 g2 g3 settle vbp vcasn vdd vss
XCORE in amp out vref g0 g1 g2 g3 settle inn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 vbp vcasn vdd vss aeg_vga_core
XW inn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 out vref vdd vss aeg_vga_wells
.ends aeg_vga_stage
