* rebuild_edge: lower band edge against the voltage across the LNA's string and off settle switch, and that voltage's rebuild after a settle request, code 1111
.include fixture.spice
.include dc_helpers.spice

* The request of benches/settle.sp, each hold 2^N cycles of the 500 kHz clock, from the channel at rest
* The operating-point helpers stay in the transient. They are meant for the hot corners, where each is
* 45 TOhm beside a 0.15 TOhm pair; at 27 C they would carry the string.
.param lna_hold=9 rebuild_hold=16 write_hold=9
.param cycle=2u
.param vga_hold={pow(2,max(rebuild_hold,write_hold))*cycle}
.param window=0.5
.param t_request=10m
.param t_lna_release={t_request + pow(2,lna_hold)*cycle}
.param t_vga_release={t_lna_release + vga_hold}
.param t_end={t_request + window}
.param edge=100n
.csparam t_request={t_request} t_lna_release={t_lna_release} t_vga_release={t_vga_release} t_end={t_end}

VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref_in 0 {vref}
VBATH bath 0 {vref}
VS src bath dc 0 ac 1

* Sequencer outputs, each the complement through a kit inverter; code 1111, and the settle lines
* open at the operating point
XIG0 0 vss vss vdd vdd g0 sky130_fd_sc_hd__inv_1
XIG1 0 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_1
XIG2 0 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_1
XIG3 0 vss vss vdd vdd g3 sky130_fd_sc_hd__inv_1
XISL settle_lna_n vss vss vdd vdd settle_lna sky130_fd_sc_hd__inv_1
XISV settle_vga_n vss vss vdd vdd settle_vga sky130_fd_sc_hd__inv_1
XISE 0 vss vss vdd vdd sel sky130_fd_sc_hd__inv_1
VSL settle_lna_n 0 pwl(0 {vdd} {t_request} {vdd} {t_request + edge} 0 {t_lna_release} 0 {t_lna_release + edge} {vdd})
VSV settle_vga_n 0 pwl(0 {vdd} {t_request} {vdd} {t_request + edge} 0 {t_vga_release} 0 {t_vga_release + edge} {vdd})

* Rebuild current
* While the offset rebuilds, part of the wells' leakage charges C2 instead of flowing through the string.
* This source carries that part from the LNA output into its input at the operating point, so that the
* string and the off switch stand at a chosen voltage. It has no AC value, and C2 is still in place.
IREBUILD xpix.lna xpix.xl.xst.inn dc 0

* Gear integration, as in benches/release_crest.sp: the trapezoidal rule rang on the closed VGA loop.
.option method=gear

.control
* Every analysis opens a plot of its own, and a plot sees only its own vectors and those of the
* constants plot. What the steps share is kept there and written element by element.
setplot const
let limit_hz = 5
let targets = vector(18)
let f_low = vector(18)
let lna_f_low = vector(18)
let levels = vector(2)
let secant = vector(6)
let progress = vector(2)
let readout = vector(2)

* Rebuild after the request, from the rest state
save xpix.lna xpix.xl.xst.inn vref col_out
let step = 10u
let longest_step = 200u
tran $&step $&t_end 0 $&longest_step
set rebuild_plot = "$curplot"
let across = v(xpix.lna) - v(xpix.xl.xst.inn)
let before = t_request - 1m
meas tran before_request_v find across at=$&before
meas tran at_lna_release_v find across at=$&t_lna_release
meas tran at_vga_release_v find across at=$&t_vga_release
meas tran at_end_v find across at=$&t_end
let before_request_mv = 1000*before_request_v
let at_lna_release_mv = 1000*at_lna_release_v
let at_vga_release_mv = 1000*at_vga_release_v
let at_end_mv = 1000*at_end_v
print before_request_mv at_lna_release_mv at_vga_release_mv at_end_mv
let levels[0] = before_request_v
let levels[1] = at_vga_release_v

* Time after the request at which the voltage regains each part of its rest value
foreach percent 25 50 75 90
  let target = before_request_v*$percent/100
  let reached_at = -1
  meas tran reached_at when across=$&target rise=1 td=$&t_lna_release
  if reached_at < 0
    echo "error: the rebuild does not reach $percent % of the rest voltage in the window"
    quit 1
  end
  let reached_s = reached_at - t_request
  echo "rebuild_s_at_percent_$percent = $&reached_s"
end

* Band edges at the rest state
op
let rest_mv = 1000*(v(xpix.lna) - v(xpix.xl.xst.inn))
let rest_lna_offset_mv = 1000*(v(xpix.lna) - v(vref))
print rest_mv rest_lna_offset_mv
ac dec 40 0.01 1k
let gain = vm(col_out)
let lna_gain = vm(xpix.lna)
meas ac rest_gain_vv find gain at=100
meas ac rest_lna_gain_vv find lna_gain at=100
let edge = rest_gain_vv/sqrt(2)
let lna_edge = rest_lna_gain_vv/sqrt(2)
meas ac rest_f_low_hz when gain=edge rise=1
meas ac rest_lna_f_low_hz when lna_gain=lna_edge rise=1

* Band edge at each voltage across the string, up to the project's hot offset limit
* A secant search on the rebuild current finds each voltage within 0.1 mV, or fails after 12 steps.
foreach target_mv 0 5 10 15 20 25 30 40 50 60 70 75 80 90 100 110 120 130
  let secant[5] = $target_mv/1000
  let secant[0] = 0
  let secant[1] = levels[0]
  let secant[2] = 50f
  let secant[4] = 0
  let current = secant[2]
  alter IREBUILD dc = $&current
  op
  let secant[3] = v(xpix.lna) - v(xpix.xl.xst.inn)
  while abs(secant[3] - secant[5]) > 1e-4
    if secant[4] >= 12 | secant[3] = secant[1]
      echo "error: no rebuild current found for $target_mv mV"
      quit 1
    end
    let current = secant[2] + (secant[5] - secant[3])*(secant[2] - secant[0])/(secant[3] - secant[1])
    let secant[0] = secant[2]
    let secant[1] = secant[3]
    let secant[2] = current
    let secant[4] = secant[4] + 1
    alter IREBUILD dc = $&current
    op
    let secant[3] = v(xpix.lna) - v(xpix.xl.xst.inn)
  end
  let readout[0] = 1000*(v(xpix.lna) - v(vref))
  let readout[1] = 1e15*secant[2]
  ac dec 40 0.01 1k
  let lna_offset_mv = readout[0]
  let rebuild_fa = readout[1]
  let gain = vm(col_out)
  let lna_gain = vm(xpix.lna)
  meas ac gain_vv find gain at=100
  meas ac lna_gain_vv find lna_gain at=100
  let edge = gain_vv/sqrt(2)
  let lna_edge = lna_gain_vv/sqrt(2)
  let f_low_hz = -1
  let lna_f_low_hz = -1
  meas ac f_low_hz when gain=edge rise=1
  meas ac lna_f_low_hz when lna_gain=lna_edge rise=1
  if f_low_hz < 0 | lna_f_low_hz < 0
    echo "error: no lower band edge at $target_mv mV"
    quit 1
  end
  echo "f_low_hz_at_mv_$target_mv = $&f_low_hz"
  echo "lna_f_low_hz_at_mv_$target_mv = $&lna_f_low_hz"
  echo "lna_offset_mv_at_mv_$target_mv = $&lna_offset_mv"
  echo "rebuild_current_fa_at_mv_$target_mv = $&rebuild_fa"
  let position = progress[0]
  let targets[position] = secant[5]
  let f_low[position] = f_low_hz
  let lna_f_low[position] = lna_f_low_hz
  let progress[0] = position + 1
end

* Voltage at which the edge comes back under the limit, and the edge when settle_vga falls,
* each by interpolation between the targets around it. The rebuild runs from 0 V to the rest
* voltage, so the highest edge and the limit's crossing are sought below the rest voltage alone.
let last_slot = progress[0] - 1
let f_low_empty_hz = f_low[0]
let f_low_max_hz = f_low[0]
let edge_offset_v = -1
let f_low_at_vga_release_hz = -1
let index = 0
while index < last_slot
  let next = index + 1
  if f_low[next] > f_low_max_hz & targets[next] <= levels[0]
    let f_low_max_hz = f_low[next]
  end
  if f_low[index] > limit_hz & f_low[next] <= limit_hz & targets[index] < levels[0]
    let edge_offset_v = targets[index] + (f_low[index] - limit_hz)/(f_low[index] - f_low[next])*(targets[next] - targets[index])
  end
  if targets[index] <= levels[1] & targets[next] > levels[1]
    let f_low_at_vga_release_hz = f_low[index] + (levels[1] - targets[index])/(targets[next] - targets[index])*(f_low[next] - f_low[index])
  end
  let index = index + 1
end
print f_low_empty_hz f_low_max_hz
if f_low_at_vga_release_hz < 0
  echo "error: the voltage at the VGA's release lies outside the targets"
  quit 1
end
print f_low_at_vga_release_hz
if f_low_max_hz <= limit_hz
  echo "f_low stays under the limit from 0 V to the rest voltage"
else
  if edge_offset_v < 0
    echo "error: f_low does not come back under the limit between the targets"
    quit 1
  end
  let edge_offset_mv = 1000*edge_offset_v
  print edge_offset_mv
  set edge_offset = "$&edge_offset_v"

* Time after the request at which the edge comes back under the limit
  setplot $rebuild_plot
  let edge_back_at = -1
  meas tran edge_back_at when across=$edge_offset rise=1 td=$&t_lna_release
  if edge_back_at < 0
    echo "error: the voltage does not regain the limit's in the window"
    quit 1
  end
  let edge_back_s = edge_back_at - t_request
  let vga_release_s = t_vga_release - t_request
  let edge_margin_s = vga_release_s - edge_back_s
  print edge_back_s vga_release_s edge_margin_s
end
.endc
.end
