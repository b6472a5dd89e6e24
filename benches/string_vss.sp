* string_vss: vss coupling of the LNA string's well ladder into the op-amp input at 100 Hz
.include ../cells/aeg_lna_wells.spice
.param vref=0.45

* The op-amp input is a virtual ground, so a source holds it and its current is the coupling.
XS inn n1 n2 n3 n4 n5 n6 n7 n8 n9 out aeg_string_lna
XW inn n1 n2 n3 n4 n5 n6 n7 n8 n9 out vref vdd vss aeg_lna_wells
VIN inn 0 dc {vref} ac 0
VOUT out 0 dc {vref} ac 0
VREF vref 0 {vref}
VDD vdd 0 {vdd}
VSS vss 0 dc 0 ac 1

.control
op
ac lin 1 100 100
let ladder_ff = 1e15*mag(i(vin))/(2*pi*100)
print ladder_ff
.endc
.end
