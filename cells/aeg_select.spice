* Pixel select switch onto the column line
.subckt aeg_select in col sel vdd vss
XI sel vss vss vdd vdd sel_b sky130_fd_sc_hd__inv_1
XN in sel col vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: near 0.9 V at ss 0 C the standard pair's body effect leaves both devices all but off
XP in sel_b col vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at its shortest length; with XN 4.8 kOhm at worst (ss_cold, 0.25 to 1.5 V, select_on), a 17 MHz pole on the column's 2 pF
.ends aeg_select
