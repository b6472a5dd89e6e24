# Runs at the crossings of the ranges

The specification's corners pair slow with cold and fast with hot, and add sf and fs hot at 1.7 V.
These runs cross them, outside CI, on the committed design with the LNA core extracted.
Each section names the command; every figure is from its run.

## Crossings that no corner covers

`make crossings`, which runs `signoff sim benches/crossings.toml chain_ac chain_psrr chain_thd lna_loop vga_loop startup` at seven extra corners: ff at 1.7 V and 70 C, ss at 1.7 V and 70 C, ff at 1.9 V and 0 C, and typical transistors at 1.8 V with resistors and capacitors high and low, at 0 and 70 C.
Each corner's own temperature is the first column's; chain_ac also runs every corner at 0 and 70 C for the band edges.

| Crossing | gain (V/V) | f_high, 0 and 70 C (kHz) | f_low at 70 C (Hz) | LNA offset at 70 C (mV) | vdd / vss rejection (dB) | THD (%) | follower source's least Vsd (V) | LNA margin (deg) | VGA margin, every code (deg) | bias start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_1v7_hot | 281.6 | 12.3 | 3.29 | 83.9 | 61.0 / 50.8 | 0.183 | 0.61 | 66.8 | 79.8 | 16.6 |
| ss_hot | 217.4 | 10.7 | 2.49 | 88.8 | 57.7 / 47.6 | 0.110 | 0.49 | 68.1 | 87.8 | 19.5 |
| ff_cold | 280.9 | 12.5 | 3.29 | 83.9 | 59.9 / 69.1 | 0.205 | 0.88 | 66.7 | 82.0 | 16.6 |
| tt_rc_high_cold | 216.5 | 10.3 | 2.53 | 87.3 | 56.6 / 57.3 | 0.145 | 0.76 | 69.6 | 89.0 | 19.7 |
| tt_rc_high_hot | 216.9 | 10.3 | 2.53 | 87.3 | 58.3 / 47.7 | 0.130 | 0.69 | 71.4 | 88.3 | 19.2 |
| tt_rc_low_cold | 281.9 | 13.0 | 3.23 | 87.3 | 59.2 / 69.3 | 0.171 | 0.69 | 63.9 | 81.8 | 17.0 |
| tt_rc_low_hot | 282.4 | 13.0 | 3.23 | 87.3 | 61.3 / 50.7 | 0.156 | 0.61 | 65.6 | 79.5 | 16.4 |

Every figure meets its row's limit (gain 200 to 320 V/V, f_high 5 kHz or more, f_low 5 Hz or less, rejection 40 dB or more, THD 1 % or less, margins 50 degrees or more, start-up 200 us or less) and the project's hot offset row (130 mV).
The row f_low_stretch (1 Hz) is missed at every crossing, as at every corner.
The mismatch rows, which the same command runs at each crossing, stay within their limits: the VGA's hot offset reaches 239.2 mV against 250, and f_low 3.30 Hz.

## Extracted core against its schematic, hot

`signoff run signoff/aegnode.toml` (extracted) and `signoff sim signoff/aegnode.toml chain_ac chain_psrr --corner ff_hot,sf_hot,fs_hot --schematic`.
The schematic carries no estimated wire loads of the core, since they came out when the core was drawn.

| Figure at 70 C | ff_hot extracted / schematic | sf_hot | fs_hot |
|---|---|---|---|
| LNA output offset | 83.9 / 108.0 mV | 75.0 / 96.9 mV | 89.4 / 114.9 mV |
| lower -3 dB frequency | 3.29 / 3.09 Hz | 3.37 / 3.14 Hz | 3.15 / 2.97 Hz |
| vss rejection | 50.7 / 47.5 dB | 50.9 / 47.7 dB | 47.5 / 45.9 dB |

Magic gives each string node's joined diffusion to one diode and counts the other diode's drain again, so the extracted string has about 50 % more junction than the drawn one, which lowers its offset and raises its band edge.
The + input's own wiring to the substrate adds to the replica's cancellation, which is why the extracted core rejects vss better.

## Vss coupling of the string alone

`signoff sim signoff/aegnode.toml string_vss --corner fs_hot,ff_hot,sf_hot,tt` prints the equivalent capacitance from vss into the op-amp's input through the string's well ladder at 100 Hz.

| Corner | fs_hot | ff_hot | sf_hot | tt |
|---|---|---|---|---|
| ladder coupling | 7.51 fF | 7.03 fF | 6.96 fF | 3.87 fF |

Against the 0.87 pF that carries the signal, 7.51 fF alone is 41.3 dB of rejection, hence the replica network on the + input.

## Settle records at 27 and 0 C

`make settle-long` runs the settle bench at tt from empty wells (`--at well_start=0`), with the holds a 27 C controller writes (power-up 2^25, rebuild 2^22, write 2^9 cycles) and 100 s windows for power-up, a settle request and a write.
`make settle-cold` runs it at ss_cold with 2^29, 2^28 and 2^9 cycles and 30 min windows.
Both end non-zero, because `signoff sim` also prints the 70 C settle rows against these figures.
The time to record is from each event until the column stays within 50 mV of its mean over the last tenth of its window, and it equals the window where that never happens.

| Record | after power-up | after a request | after a write |
|---|---|---|---|
| 27 C: time to record | 77.9 s | 8.5 s | 2.9 s |
| 27 C: largest distance from the final level after it | 67 mV | 57 mV | 65 mV |
| 27 C: final level of the column | 0.853 V | 0.842 V | 0.844 V |
| 0 C: time to record | not within 1800 s | not within 1800 s | 1398 s |
| 0 C: largest distance from the final level after it | 69 mV | 168 mV | 303 mV |
| 0 C: final level of the column | 0.984 V | 1.093 V | 1.110 V |

At 27 C the channel records once the holds end: 67 s of power-up hold and 8.4 s of rebuild hold, then the column stays within 50 mV.
At 0 C it does not settle within the windows, and the final levels wander by 0.13 V between them.
Two causes are known and neither is separated from the other here: ngspice's baseline at 0 C moves with its current tolerance (a 900 s run of the design before the replica network put the LNA output at +48.5 mV with the default abstol and at -25.6 mV with abstol 1e-22), and the op-amp's + input has no DC path at 0 C but its off switch, so it rests on femtoampere currents.

`make settle-cold` now sets ngspice's current tolerance to 1e-18 A (`--at settle_abstol=1e-18`; the bench keeps ngspice's 1e-12 A otherwise).
With it the channel records 797 s after the write and not within 1800 s after power-up or a request; the column ends at 0.993, 1.162 and 1.139 V in the three windows, and the LNA output at 0.701 V.
Three more runs of the same deck were made by hand, changing only the options: a charge tolerance of 1e-19 C beside abstol 1e-18 gave 1798, 1540 and 1141 s; wells preset to vref gave 0, 1618 and 921 s; abstol 1e-20 and 1e-21 stopped at the LNA's release (1073.7 s) with "timestep too small".
In every run that finished, the LNA output rose from vref to 0.70 to 0.71 V within 30 s of the release and stayed there, while the + input stayed at 0.4496 V.
The string's drop then sits in its end pairs (60 mV next to the input, 78 mV next to the output) with about 1.5 mV across each middle pair, which needs about 0.2 fA out of the input node that no device's leakage at 0 C accounts for (a well leaks about 0.0003 fA).
The small-signal benches cannot show this, because their operating-point helpers (0.1 TOhm at 0 C) set the cold string's DC level.
So the 0 C time to record is not established, and neither is the LNA's cold rest level. Both stand as `record_cold` in `signoff/pending`.

## gmin at 0 C

`signoff sim signoff/aegnode.toml chain_ac --corner ss_cold -D gmin=1e-21`, against the same run at the chosen 1e-20.

| gmin | LNA offset at 0 C | VGA offset at 0 C | gain | f_low at 0 C |
|---|---|---|---|---|
| 1e-20 | -0.58 mV | 0.106 mV | 217.15 V/V | 0.31 mHz |
| 1e-21 | -2.89 mV | 0.106 mV | 217.15 V/V | 0.31 mHz |

A further factor of 10 moves the LNA's output by 2.3 mV, under the 5 mV that the plan allows.
Before the replica network it moved by 0.001 mV: the + input's only DC path at 0 C is the off switch, so its operating point now rests on currents of the size of gmin's.
