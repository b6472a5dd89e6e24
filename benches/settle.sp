* settle: time to record and excursion of the column after power-up, a settle request and a gain write, code 1111, no tone
* The fixture of benches/fixture.spice, with its column load on vss rather than the ground (see the supply below)
.include ../cells/aeg_pixel.spice
.param vref=0.45
XPIX pad col vref g0 g1 g2 g3 settle_lna settle_vga sel vdd vss aeg_pixel

* electrode, its noiseless leak, and the pad to the bath
CE src pad 1p
RE src pad 10T noisy=0
CPB pad bath 0.1p

* vref feed from the chip's reference
RREF vref_in vref 10k

* column line and the column multiplexer's switch
RCOL col col_far 5k
CCOL col_far vss 2p
XMUXN col_far vdd col_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUXP col_far vss col_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CREAD col_out vss 1p

* Holds as the controller writes them, each 2^N cycles of the 500 kHz clock (see rtl/pixel_config.sv).
* power_hold is the LNA hold of the first request after reset. It is short here because the wells start
* charged (below). Each event gets its own window, and the run ends after three.
.param power_hold=13 lna_hold=9 rebuild_hold=16 write_hold=9
.param window=1
.param cycle=2u
.param vga_hold={pow(2,max(rebuild_hold,write_hold))*cycle}
.param t_reset=0.1m t_first=0.2m
.param t_power_lna={t_first+pow(2,power_hold)*cycle}
.param t_power_vga={t_power_lna+vga_hold}
.param t_request={window}
.param t_request_lna={t_request+pow(2,lna_hold)*cycle}
.param t_request_vga={t_request_lna+vga_hold}
.param t_write={2*window}
.param t_write_away_end={t_write+pow(2,write_hold)*cycle}
.param t_back={t_write+4*pow(2,write_hold)*cycle}
.param t_back_end={t_back+pow(2,write_hold)*cycle}
.param settle_end={3*window}
.csparam t_reset={t_reset} t_request={t_request} t_write={t_write} settle_end={settle_end}
.csparam t_power_vga={t_power_vga} t_request_vga={t_request_vga} t_back_end={t_back_end} edge={edge}
.param edge=100n

* Wells charged
* After power-up the strings' inner wells charge from 0 V through the diodes themselves, which takes
* about a minute at 0 C with the switches closed. We preset them to vref, their closed-switch level, so the
* run starts from a charged channel. At 70 C the leakage pulls the middle wells some 20 to 30 mV below
* vref, and they reach that within the power-up hold. The LNA's input node is left to the op-amp: it is
* driven through the closed switch, and a preset there while the bath is still at 0 V would leave 0.45 V
* on C1 that drains through the electrode for minutes. Passing well_start=0 gives a power-up from empty wells.
* The replica string gets the same preset, although no switch shorts it: when hot its far node rests
* about 100 mV below vref and only gets there after release, which sets the time to record after power-up.
.param well_start={vref}
.ic v(xpix.xl.xst.n1)={well_start} v(xpix.xl.xst.n2)={well_start} v(xpix.xl.xst.n3)={well_start}
.ic v(xpix.xl.xst.n4)={well_start} v(xpix.xl.xst.n5)={well_start} v(xpix.xl.xst.n6)={well_start}
.ic v(xpix.xl.xst.n7)={well_start} v(xpix.xl.xst.n8)={well_start} v(xpix.xl.xst.n9)={well_start}
.ic v(xpix.xl.xst.replica)={well_start} v(xpix.xl.xst.r1)={well_start} v(xpix.xl.xst.r2)={well_start} v(xpix.xl.xst.r3)={well_start}
.ic v(xpix.xl.xst.r4)={well_start} v(xpix.xl.xst.r5)={well_start} v(xpix.xl.xst.r6)={well_start}
.ic v(xpix.xl.xst.r7)={well_start} v(xpix.xl.xst.r8)={well_start} v(xpix.xl.xst.r9)={well_start}
.ic v(xpix.xv.xst.inn)={well_start}
.ic v(xpix.xv.xst.n1)={well_start} v(xpix.xv.xst.n2)={well_start} v(xpix.xv.xst.n3)={well_start}
.ic v(xpix.xv.xst.n4)={well_start} v(xpix.xv.xst.n5)={well_start} v(xpix.xv.xst.n6)={well_start}
.ic v(xpix.xv.xst.n7)={well_start} v(xpix.xv.xst.n8)={well_start} v(xpix.xv.xst.n9)={well_start}
.ic v(xpix.xv.xst.n10)={well_start} v(xpix.xv.xst.n11)={well_start} v(xpix.xv.xst.n12)={well_start}
.ic v(xpix.xv.xst.n13)={well_start}

* supply, reference and bath ramp together
* vref is the simulator's ground and vss ramps to -vref, so every level below is read against vss.
* ngspice resolves a string well only to about 1e-4 of its potential from ground, because each pfet diode
* ties the well to BSIM4's 50 Ohm body network, and at 0 C that error acted as 0.5 fA into the LNA input
* with the wells at 0.45 V. Near ground it vanishes.
VDD vdd 0 pwl(0 0 10u {vdd - vref})
VSS vss 0 pwl(0 0 10u {-vref})
VREF vref_in 0 0
VBATH bath 0 0
VS src bath 0

* Sequencer outputs
* Each line is the complement of the sequencer's output through a kit inverter. Both settle lines are
* high from reset to the first request. The writes go to 0000 and back to 1111, and each raises settle_vga.
XIG0 g0_n vss vss vdd vdd g0 sky130_fd_sc_hd__inv_1
XIG1 g1_n vss vss vdd vdd g1 sky130_fd_sc_hd__inv_1
XIG2 g2_n vss vss vdd vdd g2 sky130_fd_sc_hd__inv_1
XIG3 g3_n vss vss vdd vdd g3 sky130_fd_sc_hd__inv_1
XISL settle_lna_n vss vss vdd vdd settle_lna sky130_fd_sc_hd__inv_1
XISV settle_vga_n vss vss vdd vdd settle_vga sky130_fd_sc_hd__inv_1
XISE vss vss vss vdd vdd sel sky130_fd_sc_hd__inv_1
VSL settle_lna_n vss pwl(0 0 {t_power_lna} 0 {t_power_lna + edge} {vdd}
+ {t_request} {vdd} {t_request + edge} 0 {t_request_lna} 0 {t_request_lna + edge} {vdd})
VSV settle_vga_n vss pwl(0 0 {t_power_vga} 0 {t_power_vga + edge} {vdd}
+ {t_request} {vdd} {t_request + edge} 0 {t_request_vga} 0 {t_request_vga + edge} {vdd}
+ {t_write} {vdd} {t_write + edge} 0 {t_write_away_end} 0 {t_write_away_end + edge} {vdd}
+ {t_back} {vdd} {t_back + edge} 0 {t_back_end} 0 {t_back_end + edge} {vdd})
VGN g_n vss pwl(0 0 {t_write} 0 {t_write + edge} {vdd} {t_back} {vdd} {t_back + edge} 0)
VG0 g0_n g_n 0
VG1 g1_n g_n 0
VG2 g2_n g_n 0
VG3 g3_n g_n 0

.control
save col_out xpix.lna vss
let step = settle_end/1e5
let longest_step = settle_end/3e4
tran $&step $&settle_end 0 $&longest_step uic
let column = v(col_out) - v(vss)
let lna = v(xpix.lna) - v(vss)

* Final level: the column's mean over the last tenth of each window, before the next event
let band = 0.05
let stretch = settle_end/30
let power_from = t_request - stretch
let request_from = t_write - stretch
let write_from = settle_end - stretch
meas tran power_final_v avg column from=$&power_from to=$&t_request
meas tran request_final_v avg column from=$&request_from to=$&t_write
meas tran write_final_v avg column from=$&write_from to=$&settle_end
meas tran lna_final_v avg lna from=$&write_from to=$&settle_end

* Time to record: from the event to the last sample outside the band or under a closed switch
* The column sits at its final level while the switches are closed, but the channel does not record then.
let power_away = abs(column - power_final_v)
let request_away = abs(column - request_final_v)
let write_away = abs(column - write_final_v)
let power_held = time lt (t_power_vga + edge)
let request_held = time lt (t_request_vga + edge)
let write_held = time lt (t_back_end + edge)
let power_outside = (time - t_reset)*(((power_away gt band) + power_held) gt 0)
let request_outside = (time - t_request)*(((request_away gt band) + request_held) gt 0)
let write_outside = (time - t_write)*(((write_away gt band) + write_held) gt 0)
meas tran power_record_s max power_outside from=$&t_reset to=$&t_request
meas tran request_record_s max request_outside from=$&t_request to=$&t_write
meas tran write_record_s max write_outside from=$&t_write to=$&settle_end
meas tran power_excursion_v max power_away from=$&t_reset to=$&t_request
meas tran request_excursion_v max request_away from=$&t_request to=$&t_write
meas tran write_excursion_v max write_away from=$&t_write to=$&settle_end
.endc
.end
