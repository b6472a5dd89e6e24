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

Magic gives each string node's joined diffusion to one of its two diodes and writes no area on the other, and ngspice's BSIM4 gives a junction of no area a fixed 1e-14 A of saturation current, so the extracted string conducts more than the drawn one: its leakage drop and offset are lower and its band edge higher, and when cold it conducts about 700 times too much per such diode (`doc/failures.md`).
The + input's own wiring to the substrate adds to the replica's cancellation, which is why the extracted core rejects vss better.

## Vss coupling of the string alone

`signoff sim signoff/aegnode.toml string_vss --corner fs_hot,ff_hot,sf_hot,tt` prints the equivalent capacitance from vss into the op-amp's input through the string's well ladder at 100 Hz.

| Corner | fs_hot | ff_hot | sf_hot | tt |
|---|---|---|---|---|
| ladder coupling | 7.51 fF | 7.03 fF | 6.96 fF | 3.87 fF |

Against the 0.87 pF that carries the signal, 7.51 fF alone is 41.3 dB of rejection, hence the replica network on the + input.

## Settle records at 27 and 0 C

`make settle-long` and `make settle-cold` run the settle bench from empty wells (`well_start = 0`) on the schematic, so that every string diode keeps its drawn junction (`signoff run` of `benches/settle_long.toml` and `benches/settle_cold.toml`).
The sign-off's extraction gives some of those diodes no junction area, and they charge the wells far too fast when cold (`doc/failures.md`).
Each corner carries the holds that the controller writes at its temperature: power-up 2^25, rebuild 2^22 and write 2^9 cycles at tt and at ss, 1.7 V, 27 C with resistors and capacitors high (ss_1v7_27c), and 2^29, 2^28 and 2^9 cycles at ss_cold.
The windows are 600 s for power-up and 100 s for a request and a write at 27 C, and 4000 s and 1800 s at 0 C, with a 10 ms longest step.
The time to record runs from each event until the column stays within 50 mV of its mean over the last tenth of its window and every switch has opened, and it equals the window where that never happens.
After the record the bench runs again up to the VGA output's largest distance from vref after power-up and starts a 1 mV, 100 Hz tone there.
The bench takes vref as the simulator's ground, because ngspice solves a string well only to about 1e-4 of its distance from ground, and that error held the cold LNA output near 0.70 V in earlier runs (`doc/failures.md`).

Both give SIGNOFF PASS on their three rows (the tone's THD and gain, and the time to record after power-up):

| Record | tt | ss_1v7_27c | ss_cold |
|---|---|---|---|
| time to record after power-up | 75.5 s | 75.5 s | 1610.6 s |
| after a request | 8.39 s | 8.39 s | 536.9 s |
| after a write | 5.1 ms | 5.1 ms | 5.1 ms |
| largest distance from the final level after power-up, a request and a write | 43, 42, 43 mV | 43, 42, 43 mV | 26, 14, 16 mV |
| final level of the column after power-up | 0.829 V | 0.914 V | 0.941 V |
| middle wells against vref as the LNA's switch opens: LNA string, replica string | -5.5, -16.8 mV | -5.5, -17.0 mV | -1.4, -5.2 mV |
| VGA string's middle well as its switch opens | -10.7 mV | -10.8 mV | -2.5 mV |
| VGA output's largest distance from vref after power-up | 44.9 mV | 45.0 mV | 15.8 mV |
| tone at that instant: THD, gain | 0.189 %, 255.2 V/V | 0.145 %, 223.9 V/V | 0.146 %, 224.1 V/V |

At every corner the column is within 50 mV once the holds end, so the records after power-up and after a request equal the holds: 2^25 and 2^22 cycles (67.1 and 8.4 s) at 27 C, 2^29 and 2^28 cycles (1073.7 and 536.9 s) at 0 C, and a write needs only its own hold.
With the earlier 0 C power-up hold of 2^28 cycles (`signoff sim benches/settle_cold.toml settle --at power_hold=28`) the replica string's middle well was still 15.0 mV below vref when the LNA's switch opened.
Its drift reached the + input after release, the VGA output moved 0.115 V after its own release, and the column came within 50 mV only 2208.7 s after reset release and 930.8 s after a request. The tone there still read 0.128 % and 224.6 V/V.

## gmin at 0 C

`signoff sim signoff/aegnode.toml chain_ac --corner ss_cold -D gmin=1e-21`, against the same run at the chosen 1e-20.

| gmin | LNA offset at 0 C | VGA offset at 0 C | gain | f_low at 0 C |
|---|---|---|---|---|
| 1e-20 | -0.58 mV | 0.106 mV | 217.15 V/V | 0.31 mHz |
| 1e-21 | -2.89 mV | 0.106 mV | 217.15 V/V | 0.31 mHz |

A further factor of 10 moves the LNA's output by 2.3 mV, under the 5 mV that the plan allows.
Before the replica network it moved by 0.001 mV: the + input's only DC path at 0 C is the off switch, so its operating point now rests on currents of the size of gmin's.
