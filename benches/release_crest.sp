* release_crest: column baseline after settle_vga is released at the crest of a 1 mV tone, and after a settle request released at its mean, code 1111
.include fixture.spice

* Holds as the controller writes them, each 2^N cycles of the 500 kHz clock (rtl/pixel_config.sv).
* The power-up hold is short because the wells start charged, as in benches/settle.sp.
.param power_hold=13 lna_hold=9 rebuild_hold=16 write_hold=9
.param cycle=2u
.param vga_hold={pow(2,max(rebuild_hold,write_hold))*cycle}
.param lna_time={pow(2,lna_hold)*cycle}
.param write_time={pow(2,write_hold)*cycle}

* Tone of 2^12 clock cycles (122.07 Hz)
* Every hold of 2^12 cycles or more is then a whole number of periods, so a request releases
* settle_lna and settle_vga at the same phase, and every event can sit on the clock.
.param period={pow(2,12)*cycle}
.param tone={1/period}
.param amplitude=1m

* Events
* The source crosses zero at whole half periods and is lowest three quarters into a period.
* The LNA inverts, so the source's trough is the LNA output's crest. We release at that crest
* because the stored offset then lifts the VGA output, and the column has room for the tone on
* top of it. The VGA output is released at about vref, so a stored trough would take its own
* troughs to about vref - 0.5 V, below ground.
.param power_window=0.6 window=0.4
.param half={period/2}
.param t_first={half}
.param t_power_lna={t_first + pow(2,power_hold)*cycle}
.param t_power_vga={t_power_lna + vga_hold}
.param t_mean_release={half*ceil(power_window/half)}
.param t_mean_write={t_mean_release - write_time}
.param t_crest_release={period*(ceil((t_mean_release + window)/period) + 0.75)}
.param t_crest_write={t_crest_release - write_time}
.param t_request_lna={half*ceil((t_crest_release + window)/half)}
.param t_request={t_request_lna - lna_time}
.param t_request_release={t_request_lna + vga_hold}
.param t_end={t_request_release + window}
.param edge=100n
.csparam period={period} window={window} t_mean_write={t_mean_write} t_mean_release={t_mean_release}
.csparam t_crest_write={t_crest_write} t_crest_release={t_crest_release} t_request={t_request}
.csparam t_request_release={t_request_release} t_end={t_end}

* Wells charged, as in benches/settle.sp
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

* supply, reference and bath ramp together; the tone runs from the start
VDD vdd 0 pwl(0 0 10u {vdd})
VSS vss 0 0
VREF vref_in 0 pwl(0 0 10u {vref})
VBATH bath 0 pwl(0 0 10u {vref})
VS src bath sin(0 {amplitude} {tone})

* Sequencer outputs
* Each line is the complement of the sequencer's output through a kit inverter, as in benches/settle.sp.
* The code stays 1111. Both writes are writes of 1111, which raise settle_vga for the write hold.
XIG0 0 vss vss vdd vdd g0 sky130_fd_sc_hd__inv_1
XIG1 0 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_1
XIG2 0 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_1
XIG3 0 vss vss vdd vdd g3 sky130_fd_sc_hd__inv_1
XISL settle_lna_n vss vss vdd vdd settle_lna sky130_fd_sc_hd__inv_1
XISV settle_vga_n vss vss vdd vdd settle_vga sky130_fd_sc_hd__inv_1
XISE 0 vss vss vdd vdd sel sky130_fd_sc_hd__inv_1
VSL settle_lna_n 0 pwl(0 0 {t_power_lna} 0 {t_power_lna + edge} {vdd}
+ {t_request} {vdd} {t_request + edge} 0 {t_request_lna} 0 {t_request_lna + edge} {vdd})
VSV settle_vga_n 0 pwl(0 0 {t_power_vga} 0 {t_power_vga + edge} {vdd}
+ {t_mean_write} {vdd} {t_mean_write + edge} 0 {t_mean_release} 0 {t_mean_release + edge} {vdd}
+ {t_crest_write} {vdd} {t_crest_write + edge} 0 {t_crest_release} 0 {t_crest_release + edge} {vdd}
+ {t_request} {vdd} {t_request + edge} 0 {t_request_release} 0 {t_request_release + edge} {vdd})

* Gear integration
* With the trapezoidal rule at this step the closed VGA loop's fast pole rang without decay, and its
* rectified mean lifted the LNA output 3 mV while settle_vga was high. Gear at a fourth of the step
* moved the stored offset by 2 %.
.option method=gear

.control
save col_out xpix.lna
let step = period/50
tran $&step $&t_end 0 $&step uic

* Means over whole periods come from integ, because meas avg takes its ends from the nearest
* time points and was 5 mV off on a 0.25 V tone at this step.

* Baseline and tone over the last four periods before the first write
let before_from = t_mean_write - 4*period
let span = 4*period
meas tran baseline_integ integ v(col_out) from=$&before_from to=$&t_mean_write
meas tran column_top_v max v(col_out) from=$&before_from to=$&t_mean_write
meas tran column_bottom_v min v(col_out) from=$&before_from to=$&t_mean_write
let baseline_v = baseline_integ/span
let tone_v = (column_top_v - column_bottom_v)/2
print baseline_v tone_v

* The LNA output at each release, against its mean
meas tran lna_integ integ v(xpix.lna) from=$&before_from to=$&t_mean_write
meas tran lna_at_mean_release_v find v(xpix.lna) at=$&t_mean_release
meas tran lna_at_crest_release_v find v(xpix.lna) at=$&t_crest_release
let lna_mean_v = lna_integ/span
let lna_mean_release_mv = 1000*(lna_at_mean_release_v - lna_mean_v)
let lna_crest_release_mv = 1000*(lna_at_crest_release_v - lna_mean_v)
print lna_mean_v lna_mean_release_mv lna_crest_release_mv

* First whole period after each release, and the last four before the next event
let mean_to = t_mean_release + period
let crest_to = t_crest_release + period
let request_to = t_request_release + period
meas tran mean_first_integ integ v(col_out) from=$&t_mean_release to=$&mean_to
meas tran crest_first_integ integ v(col_out) from=$&t_crest_release to=$&crest_to
meas tran request_first_integ integ v(col_out) from=$&t_request_release to=$&request_to
let mean_first_v = mean_first_integ/period
let crest_first_v = crest_first_integ/period
let request_first_v = request_first_integ/period
let mean_last_from = t_crest_write - span
let crest_last_from = t_request - span
let request_last_from = t_end - span
meas tran mean_final_integ integ v(col_out) from=$&mean_last_from to=$&t_crest_write
meas tran crest_final_integ integ v(col_out) from=$&crest_last_from to=$&t_request
meas tran request_final_integ integ v(col_out) from=$&request_last_from to=$&t_end
let mean_final_v = mean_final_integ/span
let crest_final_v = crest_final_integ/span
let request_final_v = request_final_integ/span
print mean_first_v crest_first_v request_first_v mean_final_v crest_final_v request_final_v

* Stored offset: the crest release against the release at the mean, at the same time after each,
* which takes out the VGA's own offset that every release erases; and against the baseline before.
* The request is read both ways too.
let stored_offset_v = crest_first_v - mean_first_v
let stored_fraction = stored_offset_v/tone_v
let stored_left_v = crest_final_v - mean_final_v
let crest_shift_v = crest_first_v - baseline_v
let mean_shift_v = mean_first_v - baseline_v
let request_residual_v = request_first_v - baseline_v
let request_final_residual_v = request_final_v - baseline_v
let request_against_mean_v = request_first_v - mean_first_v
print stored_offset_v stored_fraction stored_left_v crest_shift_v mean_shift_v
print request_residual_v request_final_residual_v request_against_mean_v

* Drain of the stored offset
* Period means after both releases at equal delays, at most 200 of them spread over the window.
* The drain time is where their difference last falls through the band, between period centres.
* Where the window is too short for that, an exponential through the first difference and the last
* one above a fifth of the band estimates it; below that the means' own noise would bend the fit.
let band = 0.05
let periods = floor(window/period) - 1
let stride = ceil(periods/200)
let samples = floor((periods - 1)/stride) + 1
let difference = vector(samples)
let centre = vector(samples)
let index = 0
while index < samples
  let delay = index*stride*period
  let mean_from = t_mean_release + delay
  let mean_stop = mean_from + period
  let crest_from = t_crest_release + delay
  let crest_stop = crest_from + period
  let mean_period_integ = 1e9
  let crest_period_integ = 1e9
  meas tran mean_period_integ integ v(col_out) from=$&mean_from to=$&mean_stop
  meas tran crest_period_integ integ v(col_out) from=$&crest_from to=$&crest_stop
  if mean_period_integ > 1e8 | crest_period_integ > 1e8
    echo "error: period mean at $&delay s after release did not run"
    quit 1
  end
  let difference[index] = abs(crest_period_integ - mean_period_integ)/period
  let centre[index] = delay + period/2
  let index = index + 1
end

let last_out = -1
let index = 0
while index < samples
  if difference[index] > band
    let last_out = index
  end
  let index = index + 1
end
let last_sample = samples - 1
if last_out < 0
  let stored_drain_s = 0
  print stored_drain_s
else
  if last_out < last_sample
    let next = last_out + 1
    let fraction = (difference[last_out] - band)/(difference[last_out] - difference[next])
    let stored_drain_s = centre[last_out] + fraction*(centre[next] - centre[last_out])
    print stored_drain_s
  else
    echo "stored offset still above the band at the end of the window"
  end
end

let fit_floor = band/5
let fit_last = 0
let index = 1
while index < samples
  if difference[index] > fit_floor
    let fit_last = index
  end
  let index = index + 1
end
let first_difference = difference[0]
let fit_difference = difference[fit_last]
if first_difference > band & fit_last > 0 & fit_difference < first_difference
  let decay_s = (centre[fit_last] - centre[0])/ln(first_difference/fit_difference)
  let stored_drain_estimate_s = centre[0] + decay_s*ln(first_difference/band)
  print decay_s stored_drain_estimate_s
else
  echo "no decay of the stored offset to extrapolate"
end
.endc
.end
