* Diode-string pseudo-resistor, 14 pairs for 2.1 Hz with C2' = 40 fF at 70 C, about 0.22 V of leakage drop
* Every inner node is a port: its well's junction to the substrate is no layout device, so
* aeg_vga_wells puts it back beside the drawn core on these nodes.
.subckt aeg_string_vga a n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 b
XP1 a n1 aeg_diode_pair
XP2 n1 n2 aeg_diode_pair
XP3 n2 n3 aeg_diode_pair
XP4 n3 n4 aeg_diode_pair
XP5 n4 n5 aeg_diode_pair
XP6 n5 n6 aeg_diode_pair
XP7 n6 n7 aeg_diode_pair
XP8 n7 n8 aeg_diode_pair
XP9 n8 n9 aeg_diode_pair
XP10 n9 n10 aeg_diode_pair
XP11 n10 n11 aeg_diode_pair
XP12 n11 n12 aeg_diode_pair
XP13 n12 n13 aeg_diode_pair
XP14 n13 b aeg_diode_pair
.ends aeg_string_vga
