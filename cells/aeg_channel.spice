* The pixel as drawn: every block of aeg_pixel and the pixel's register, for the layout's LVS
* The strings' well junctions are no layout devices, so they stay out, as in each block's own cell.
.subckt aeg_channel pad col vref sel clk rst_n load data0 data1 data2 data3 data4 lna_done vga_done vdd vss
XB vdd vss vbp vcasn aeg_bias
XL pad lna lna inp vref lna_on inn n1 n2 n3 n4 n5 n6 n7 n8 n9 replica r1 r2 r3 r4 r5 r6 r7 r8 r9 vbp vcasn vdd vss aeg_lna_core
XV lna vga vga vref g0 g1 g2 g3 settle_vga vinn v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 vbp vcasn vdd vss aeg_vga_core
XF vga buf vbp vdd vss aeg_buffer
XS buf col sel vdd vss aeg_select

* LNA settle switch drive, as in aeg_lna
XI1 settle_lna vss vss vdd vdd settle_lna_b sky130_fd_sc_hd__inv_1
XI2 settle_lna_b vss vss vdd vdd lna_on sky130_fd_sc_hd__inv_1

XR clk data0 data1 data2 data3 data4 g0 g1 g2 g3 lna_done load rst_n settle_lna settle_vga vga_done vss vdd pixel_register
.ends aeg_channel
