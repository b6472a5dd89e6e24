* settle: time to record and excursion of the column after power-up, a settle request and a gain write, and a tone at the VGA's largest excursion after power-up, code 1111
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
* charged (below). Each event gets its own window, and the run ends after three. Records from empty wells
* give power-up a longer window of its own.
.param power_hold=13 lna_hold=9 rebuild_hold=16 write_hold=9
.param window=1 power_window={window}
.param cycle=2u
.param vga_hold={pow(2,max(rebuild_hold,write_hold))*cycle}
.param t_reset=0.1m t_first=0.2m
.param t_power_lna={t_first+pow(2,power_hold)*cycle}
.param t_power_vga={t_power_lna+vga_hold}
.param t_request={power_window}
.param t_request_lna={t_request+pow(2,lna_hold)*cycle}
.param t_request_vga={t_request_lna+vga_hold}
.param t_write={power_window + window}
.param t_write_away_end={t_write+pow(2,write_hold)*cycle}
.param t_back={t_write+4*pow(2,write_hold)*cycle}
.param t_back_end={t_back+pow(2,write_hold)*cycle}
.param settle_end={power_window + 2*window}
.param edge=100n
.csparam t_reset={t_reset} t_request={t_request} t_write={t_write} settle_end={settle_end}
.csparam t_power_lna={t_power_lna} t_power_vga={t_power_vga} t_request_vga={t_request_vga} t_back_end={t_back_end}
.csparam edge={edge}

* Longest time step
* A 30,000th of the run suits the hot records. Records from empty wells at 0 C moved by minutes with it,
* so they give a fixed step (doc/failures.md).
.param longest_step={settle_end/3e4}
.csparam longest_step={longest_step}

* Tone of the second run, 1 mV at 100 Hz from the electrode's source
.param tone=100 tone_amplitude=1m tone_periods=4
.csparam tone={tone} tone_amplitude={tone_amplitude} tone_periods={tone_periods}

* Wells charged
* After power-up the strings' inner wells charge from 0 V through the diodes themselves, which takes
* minutes at 0 C with the switches closed. We preset them to vref, their closed-switch level, so the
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
VS src bath sin(0 0 {tone} {settle_end})

* Breakpoints for the tone
* ngspice takes no shorter step for a sine, so at the record's long steps the tone would be sampled at
* a few points a period. This silent pulse puts four breakpoints in every 100 us once the tone starts.
VTICK tick vss pulse(0 0 {settle_end} 10u 10u 40u 100u)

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
save col_out xpix.lna xpix.vga vref vss xpix.xl.xst.n5 xpix.xl.xst.r5 xpix.xv.xst.n7
let step = settle_end/1e5
tran $&step $&settle_end 0 $&longest_step uic
let column = v(col_out) - v(vss)
let lna = v(xpix.lna) - v(vss)

* Final level: the column's mean over the last tenth of each window, before the next event
let band = 0.05
let power_from = t_request - (t_request - t_reset)/10
let request_from = t_write - (t_write - t_request)/10
let write_from = settle_end - (settle_end - t_write)/10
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

* Wells at the end of the power-up holds: the middle well of each string and of the replica string
* against vref, as the LNA's switch opens and then the VGA's
meas tran vref_lna_v find v(vref) at=$&t_power_lna
meas tran vref_vga_v find v(vref) at=$&t_power_vga
meas tran lna_well_v find v(xpix.xl.xst.n5) at=$&t_power_lna
meas tran replica_well_v find v(xpix.xl.xst.r5) at=$&t_power_lna
meas tran vga_well_v find v(xpix.xv.xst.n7) at=$&t_power_vga
let lna_well_mv = 1000*(lna_well_v - vref_lna_v)
let replica_well_mv = 1000*(replica_well_v - vref_lna_v)
let vga_well_mv = 1000*(vga_well_v - vref_vga_v)
print lna_well_mv replica_well_mv vga_well_mv

* Tone at the VGA's largest excursion after power-up
* The tone starts where the VGA output first comes within 1 mV of its largest distance from vref
* between its release and the request, or at the release if it is there already, on the next whole
* period of the tone. alter takes that time with six digits, which a whole period keeps exact below
* 10,000 s, past the longest record's 7,600 s.
* The record is then run again up to that instant with the tone switched on, so the tone rides on that
* operating point.
let vga_away = abs(v(xpix.vga) - v(vref))
let released = t_power_vga + edge
meas tran vga_excursion_v max vga_away from=$&released to=$&t_request
meas tran vga_released_v find vga_away at=$&released
let near_peak = vga_excursion_v - 1m
let tone_start = released
if vga_released_v < near_peak
  let tone_start = -1
  meas tran tone_start when vga_away=near_peak rise=1 td=$&released
  if tone_start < released
    echo "error: the VGA's largest excursion was not found after its release"
    quit 1
  end
end
let tone_start = ceil(tone_start*tone)/tone
let tone_start_s = tone_start - t_reset
print vga_excursion_v tone_start_s

let tone_stop = tone_start + tone_periods/tone
let tone_run_end = tone_stop + 0.1/tone
alter @vs[sin] = [ 0 $&tone_amplitude $&tone $&tone_start ]
alter @vtick[pulse] = [ 0 0 $&tone_start 10u 10u 40u 100u ]
set record = $curplot
tran $&step $&tone_run_end 0 $&longest_step uic
let tone_start = {$record}.tone_start
let tone_stop = {$record}.tone_stop

* Distortion and gain of the tone
* The first period is its start-up. A straight line through the ends of the rest is taken out, so that
* the column's own drift is not read as a harmonic.
let column = v(col_out) - v(vss)
let tone_from = tone_start + 1/tone
let span = tone_stop - tone_from
meas tran tone_first_v find column at=$&tone_from
meas tran tone_last_v find column at=$&tone_stop
let detrended = column - tone_first_v - (tone_last_v - tone_first_v)*(time - tone_from)/span
let harmonic = 1
let harmonic_power = 0
while harmonic le 5
  let phase = 2*pi*harmonic*tone*(time - tone_start)
  let in_phase = detrended*cos(phase)
  let quadrature = detrended*sin(phase)
  let in_phase_integ = 1e9
  let quadrature_integ = 1e9
  meas tran in_phase_integ integ in_phase from=$&tone_from to=$&tone_stop
  meas tran quadrature_integ integ quadrature from=$&tone_from to=$&tone_stop
  if in_phase_integ > 1e8 | quadrature_integ > 1e8
    echo "error: harmonic $&harmonic of the tone was not measured"
    quit 1
  end
  let amplitude = 2*sqrt(in_phase_integ^2 + quadrature_integ^2)/span
  if harmonic eq 1
    let fundamental = amplitude
  else
    let harmonic_power = harmonic_power + amplitude^2
  end
  let harmonic = harmonic + 1
end
let tone_thd_pct = 100*sqrt(harmonic_power)/fundamental
let tone_gain_vv = fundamental/tone_amplitude
print tone_thd_pct tone_gain_vv
.endc
.end
