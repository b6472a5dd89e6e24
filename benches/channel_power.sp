* channel_power: supply power of the drawn pixel with its register, held in reset with the clock stopped

VDD vdd 0 pwl(0 0 10u {vdd})
VSS vss 0 0
VREF vref_in 0 pwl(0 0 10u 0.45)
RREF vref_in vref 10k
VBATH bath 0 pwl(0 0 10u 0.45)

* electrode and column as in fixture.spice
CE bath pad 1p
RE bath pad 10T noisy=0
CPB pad bath 0.1p
RCOL col col_far 5k
CCOL col_far 0 2p

XCH pad col vref sel clk rst_n load data0 data1 data2 data3 data4 lna_done vga_done vdd vss aeg_channel

* the register's inputs and sel through kit inverters; reset low keeps both settle switches closed
XICK vdd vss vss vdd vdd clk sky130_fd_sc_hd__inv_1
XIRS vdd vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_1
XILD vdd vss vss vdd vdd load sky130_fd_sc_hd__inv_1
XID0 vdd vss vss vdd vdd data0 sky130_fd_sc_hd__inv_1
XID1 vdd vss vss vdd vdd data1 sky130_fd_sc_hd__inv_1
XID2 vdd vss vss vdd vdd data2 sky130_fd_sc_hd__inv_1
XID3 vdd vss vss vdd vdd data3 sky130_fd_sc_hd__inv_1
XID4 vdd vss vss vdd vdd data4 sky130_fd_sc_hd__inv_1
XILN vdd vss vss vdd vdd lna_done sky130_fd_sc_hd__inv_1
XIVN vdd vss vss vdd vdd vga_done sky130_fd_sc_hd__inv_1
XISE 0 vss vss vdd vdd sel sky130_fd_sc_hd__inv_1

.control
tran 1u 1m 0 2u uic
let supply_power = -v(vdd)*i(vdd)
meas tran power_w avg supply_power from=0.9m to=1m
let power_uw = 1e6*power_w
print power_uw
.endc
.end
