* VGA core as drawn: op-amp, C1' bank with its switches, C2', diode string and settle switch
* The op-amp's output (amp) is apart from the feedback node (out), so that a loop bench can break
* the loop between them. inn and the string's inner nodes are ports, labelled in the layout, for
* the wells' junctions of aeg_vga_wells and the benches' helpers.
.include aeg_string_vga.spice
.subckt aeg_vga_core in amp out vref g0 g1 g2 g3 settle inn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 vbp vcasn vdd vss
XA vref inn amp vbp vcasn vdd vss aeg_ota_vga

* Cu = 3 and C2' = 4 units of 10 fF, so code 1111 gives 12.0
XC0 inn in sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=3 m=3 $ C0 = Cu, always on the LNA output
XC5 inn out sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=4 m=4 $ C2' 40 fF, same as the LNA's C2 for the string
XS inn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 out aeg_string_vga

* binary units: each bottom plate on the LNA output or on vref,
* so the feedback factor is the same at every code
XIA0 g0 vss vss vdd vdd g0_b sky130_fd_sc_hd__inv_1
XIB0 g0_b vss vss vdd vdd g0_on sky130_fd_sc_hd__inv_1
XC1 inn bot0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=3 m=3 $ 1 Cu
XTI0 in bot0 g0_on g0_b vdd vss aeg_tgate
XTR0 vref bot0 g0_b g0_on vdd vss aeg_tgate

XIA1 g1 vss vss vdd vdd g1_b sky130_fd_sc_hd__inv_1
XIB1 g1_b vss vss vdd vdd g1_on sky130_fd_sc_hd__inv_1
XC2 inn bot1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=6 m=6 $ 2 Cu
XTI1 in bot1 g1_on g1_b vdd vss aeg_tgate
XTR1 vref bot1 g1_b g1_on vdd vss aeg_tgate

XIA2 g2 vss vss vdd vdd g2_b sky130_fd_sc_hd__inv_1
XIB2 g2_b vss vss vdd vdd g2_on sky130_fd_sc_hd__inv_1
XC3 inn bot2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=12 m=12 $ 4 Cu
XTI2 in bot2 g2_on g2_b vdd vss aeg_tgate
XTR2 vref bot2 g2_b g2_on vdd vss aeg_tgate

XIA3 g3 vss vss vdd vdd g3_b sky130_fd_sc_hd__inv_1
XIB3 g3_b vss vss vdd vdd g3_on sky130_fd_sc_hd__inv_1
XC4 inn bot3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=24 m=24 $ 8 Cu
XTI3 in bot3 g3_on g3_b vdd vss aeg_tgate
XTR3 vref bot3 g3_b g3_on vdd vss aeg_tgate

* settle switch
XI1 settle vss vss vdd vdd settle_b sky130_fd_sc_hd__inv_1
XI2 settle_b vss vss vdd vdd settle_on sky130_fd_sc_hd__inv_1
XSW inn out settle_on vref aeg_settle_vga
.ends aeg_vga_core
