* Capacitive-feedback LNA
.include aeg_lna_wells.spice
.subckt aeg_lna pad out vref settle vbp vcasn vdd vss
XST pad out out vref settle vbp vcasn vdd vss aeg_lna_stage
.ends aeg_lna

* The stage with its op-amp's output (amp) apart from the feedback node (out), for the loop bench
.subckt aeg_lna_stage pad amp out vref settle vbp vcasn vdd vss
XCORE pad amp out inp vref settle_on inn n1 n2 n3 n4 n5 n6 n7 n8 n9 replica r1 r2 r3 r4 r5 r6 r7 r8 r9 vbp vcasn vdd vss aeg_lna_core
XW inn n1 n2 n3 n4 n5 n6 n7 n8 n9 out vref vdd vss aeg_lna_wells
XWR replica r1 r2 r3 r4 r5 r6 r7 r8 r9 vref vref vdd vss aeg_lna_wells

* settle switch drive
XI1 settle vss vss vdd vdd settle_b sky130_fd_sc_hd__inv_1
XI2 settle_b vss vss vdd vdd settle_on sky130_fd_sc_hd__inv_1

* the pad's own metal and its route to the core, which are not drawn
CWPAD pad vss 1f
.ends aeg_lna_stage
