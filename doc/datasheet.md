# Aegnode datasheet

Aegnode records the membrane potential of one cell through a 1 pF nanoelectrode and drives it, amplified about 250 times, onto a column line.
The electrode's double-layer capacitance couples the signal onto the pad, C1 (8 pF) carries it into a capacitive-feedback LNA, and a 4-bit variable-gain stage and a pfet source follower follow.
Both stages set their gain with capacitor ratios and their lower band edge with a pseudo-resistor: a string of anti-parallel pfet diodes across the feedback capacitor.
The channel runs from one supply of 1.7 to 1.9 V at 0 to 70 C on SKY130 and draws about 11 uW.

Every figure below is from the schematic (no block is drawn yet), from `signoff run signoff/aegnode.toml` on the committed design, with code 1111 and referred to the electrode's source unless the row says otherwise.
The corners are tt (1.8 V, 27 C), ss_cold (slow, 1.7 V, 0 C, resistors and capacitors high) and ff_hot (fast, 1.9 V, 70 C, resistors and capacitors low); some rows add 0 and 70 C at each corner.

## Ports

| Port of `aeg_pixel` | Direction | Function |
|---|---|---|
| pad | input | nanoelectrode pad |
| col | output | column line, through the select switch |
| vref | input | 0.45 V reference from the chip, the DC level of both op-amp inputs |
| g0 to g3 | input | VGA code, g3 the most significant; 1111 is the largest gain |
| settle_lna, settle_vga | input | high closes each stage's settle switch |
| sel | input | high connects the follower to the column |
| vdd, vss | supply | 1.7 to 1.9 V |

`pixel_config` drives g0 to g3 and the two settle lines from a 500 kHz configuration clock.

| Port of `pixel_config` | Direction | Function |
|---|---|---|
| clk | input | configuration clock |
| rst_n | input | asynchronous reset, active low; hold it low until the supply and vref are up |
| wr | input | write strobe |
| addr[1:0] | input | register written: 0 code and settle request, 1 LNA hold, 2 rebuild hold, 3 write hold |
| data[4:0] | input | at address 0, data[3:0] is the code and data[4] = 1 a settle request; at 1 to 3, a hold of 2^data cycles |
| gain[3:0] | output | VGA code, 1111 after reset |
| settle_lna | output | high from reset until the first settle request, then for the LNA hold after every request |
| settle_vga | output | high while settle_lna is high and for the longer of the rebuild and write holds after it falls; a code write raises it and restarts its count with the longer of the write hold and the one running |

Reset closes both switches and keeps them closed, so the controller writes the three holds for its temperature and then sends the first settle request, whose LNA hold is the power-up hold.
It can write a shorter LNA hold for later requests once the first has started, because each length is taken when its count starts.
The reset values (2^9, 2^16 and 2^9 cycles) are the 70 C holds.

| Hold, cycles of 500 kHz | 70 C | 27 C | 0 C |
|---|---|---|---|
| LNA hold at power-up, wells from 0 V | 2^13 (16 ms) | 2^23 (17 s) | 2^25 (67 s) |
| LNA hold after a later request | 2^9 (1 ms) | 2^9 | 2^9 |
| rebuild hold | 2^16 (131 ms) | 2^22 (8.4 s) | 2^28 (9 min) |
| write hold | 2^9 (1 ms) | 2^9 | 2^9 |

The 70 C holds are those of the settle rows. The 27 and 0 C holds are sized from the strings' time constants (a pair is about 0.59 POhm at 0 C), and the records of `make settle-long` and `make settle-cold` check them only roughly, because the baseline that ngspice gives at 0 C moves with its current tolerance.

## Results

From the run of the committed design (`build/signoff/aegnode/spec/table.md` after `make signoff`).

| Row | Limit | Worst | Where | Range over runs |
|---|---|---|---|---|
| passband gain at 100 Hz | 200 to 320 V/V | 219.8 | ss_cold | 219.8 to 285.3 |
| upper -3 dB frequency, 0 and 70 C | 5 kHz or more | 12.3 kHz | ss_cold at 70 C | 12.3 to 16.2 kHz |
| lower -3 dB frequency at 70 C | 5 Hz or less | 3.44 Hz | ff_hot | 2.34 to 3.44 Hz |
| input noise, 1 Hz to 5 kHz | 50 uVrms or less | 41.4 | ff_hot | 13.6 to 41.4 |
| vdd rejection at 100 Hz | 40 dB or more | 50.4 dB | ss_cold | 50.4 to 53.1 |
| vss rejection at 100 Hz | 40 dB or more | 40.6 dB | ff_hot | 40.6 to 46.6 |
| vdd and vss rejection, 30 mismatch samples at tt | 40 dB or more | 52.1, 45.7 dB | tt | |
| THD of 1 mV at 100 Hz | 1 % or less | 0.195 % | tt | 0.128 to 0.195 |
| THD, 10 mismatch samples at ss_cold | 1 % or less | 0.130 % | ss_cold | |
| power at tt | 15 uW or less | 10.6 uW | tt | |
| LNA loop phase margin, switch open and closed | 50 degrees or more | 72.1 | ss_cold | 72.1 to 73.5 |
| VGA loop phase margin, every code | 50 degrees or more | 79.7 | ff_hot, code 0 | 79.7 to 90.4 |
| bias start-up, 10 us and 1 ms ramps | 200 us or less | 20.0 us | ss_cold | 0 to 20.0 |
| bias start-up, 20 mismatch samples at ss_cold | 200 us or less | 20.2 us | ss_cold | |
| whole pixel with its logic from a supply ramp | 200 to 320 V/V | 219.0 | ss_cold | 219.0 to 280.5 (248.1 at tt) |
| model against transistors | 5 % or less | not built | | |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | Icarus | |
| logic slack and routing | | not built | | |

Stretch rows, printed and gating nothing: the lower corner at 70 C is 3.44 Hz against 1 Hz, and the noise 41.4 against 30 uVrms.

The project's own rows hold the design to budgets that the specification leaves to it: one diode pair conducts within 0.3 % alike at +100 and -100 mV (so the string cannot rectify), and the LNA and VGA outputs sit at most 111 and 212 mV above vref at 70 C (limits 130 and 250 mV).
The settle bench's row is open: after the settle sequence at ff_hot the VGA output moves 0.38 V from vref, against the 50 mV that the VGA's offset allowance leaves.

At ff_hot the noise splits into 24.7 uVrms from the LNA string, 19.4 from the settle switches' junctions, 3.9 from the VGA string and 26.6 from everything else (op-amps, wells, resistors), as chain_noise prints them.
At tt the total is 14.3 uVrms, almost all of it the op-amps.

![Gain from the electrode's source at the three corners](chain_gain.png)

The plot is made by `doc/plots.py` from the chain_ac decks of the last run.
Below 10 mHz the curves show the electrode's own 10 TOhm leak: under about 2 mHz the pad follows the source resistively rather than through the 1 pF, so the gain rises above the passband before the LNA's high-pass takes over.
At 0 C this makes a peak of about five times the passband gain near 1 mHz.

![The whole pixel with its logic at tt](function.png)

The function bench at tt: reset, settle, a write of 0000 and one of 1111, then a 1 mV, 1 kHz tone from 3 ms.
The baseline falls during the tone because the LNA is still drifting after power-up (see below).

## Design

### LNA

The LNA is a two-stage op-amp with C1 = 8 pF from the pad to its inverting input and C2 = 40 fF back from its output, both from one 40 fF MIM unit, so the ratio of 200 holds at every capacitor corner.
The electrode (1 pF) and the pad's 0.1 pF to the bath divide the source by about 9.2 before C1, which is why C1 is large: the source sees about 0.87 pF in series into the op-amp's input.
The op-amp's input pair is 4 x w75/l0.5 a side, in its own n-well tied to the pair's common source, with pfet_01v8_lvt cascodes whose gates sit on vref so that the pair's drains do not follow vss.
Its compensation capacitor (6.3 pF) returns to the nfet cascode's source, which keeps 72 degrees of margin with the settle switch closed.
The string across C2 has ten pairs; each pair is about 16 TOhm at 27 C and 0.15 TOhm at 70 C (bench pair), so the stage's high-pass corner is near 2.5 Hz hot and far below 0.1 Hz cold.

The settle switch across C2 is a thick-oxide nfet (nfet_g5v0d10v5) in a p-well over deep n-well, with the p-well on vref.
Its junction on the op-amp input therefore has no bias, carries no leakage, and makes only 2q(If + Ir) of noise.
That noise is about a quarter of a thin-oxide switch's at 70 C, because the thick-oxide junction saturates at 16 fA against 71 fA.

### VGA

The VGA is the same circuit with C2' = 40 fF (four 10 fF units) and an input bank of a fixed C0 = Cu = 30 fF and four binary units of 1, 2, 4 and 8 Cu.
Each switched unit's bottom plate goes either to the LNA output or to vref through transmission gates, so the VGA's feedback factor is the same at every code, and the gain is 0.75 (1 + k) for code k, 12.0 at 1111.
Its string has fourteen pairs and its settle switch is a thin-oxide nfet, because the VGA output swings 0.25 V below vref and a thick-oxide switch leaked on those troughs.

### Follower, select and bias

The follower is a pfet_01v8_lvt (w20/l0.5) with its body on its source, fed with 1.5 uA by six bias units.
Its gate-source voltage is 0.47 V at ss_cold, and during the THD run's peaks its current source keeps at least 0.56 V (ss_cold), 0.76 V (tt) and 0.80 V (ff_hot), as chain_thd prints them.
The select switch is a transmission gate with its own kit inverter.
The bias network holds 250 nA in a w2/l4 pfet unit within 10 % over the corners and, loaded by the whole pixel, starts within 20 us of a supply ramp.

### Operation

Hold rst_n low until the supply and vref are up.
After reset the LNA is released after 1 ms and the VGA 0.5 ms later; every write raises settle_vga for 0.5 ms and applies the code while it is high, because a code change moves units between the LNA output and vref and would otherwise step the VGA output by the LNA's offset times the switched units.
Two rules are not yet carried out by the logic and must be kept by the array's controller: release settle_vga near the signal's mean and repeat the write if the column's baseline is off, and after power-up or a settle request wait until the LNA's drift has ended before recording.
At 70 C the LNA's output drifts by about 80 mV, with a time constant near 60 ms, after its release, and the VGA multiplies that drift. At 27 C the string's inner nodes, which start uncharged at power-up, keep drawing from the LNA's input for much longer than the settle sequence: in the function bench the LNA output still rises about 1.5 mV/ms at 9 ms, and the VGA output falls about 16 mV/ms.

## Changes from the 5 V original

The original is the first-generation pixel of the doctoral thesis on CMOS-assisted nanoelectrode arrays (chapter 4): a 0.35 um, 5 V process, 12 uW a site, a passband gain near 180 to 400 V/V from the nanowire node and a lower band edge of 0.05 to 0.1 Hz.

| Change | Reason | Run behind it |
|---|---|---|
| 1.8 V supply, vref 0.45 V, pfet_01v8_lvt follower | the follower's Vgs and the op-amps' stacks must fit 1.7 V | chain_thd ``source_vsd_min_v`` at ss_cold; THD rows |
| C1 = 8 pF, C2 = 40 fF | the pseudo-resistor's drop grows as the square of its length; a larger C2 needs fewer pairs | chain_ac offsets and f_low at 70 C |
| strings sized at 70 C (10 and 14 pairs) | the diodes' resistance falls about 100 times from 27 to 70 C, so the hot corner sets the band edge | pair bench, chain_ac f_low at 70 C |
| settle switches in an isolated p-well at vref; thick oxide on the LNA | a biased junction on the LNA input leaks into the string; a thin-oxide junction's noise was 38 uVrms at ff_hot | chain_noise parts at ff_hot (38.3 uVrms before, 19.4 after) |
| pfet cascodes in the op-amps' first stage | the pair's drain-gate capacitance otherwise couples vss into the LNA input | psrr_vss rows |
| compensation to the cascode's source | plain Miller compensation left 8 degrees with the settle switch closed | lna_loop, vga_loop |
| gain referred to the electrode's source | the specification's rows include the electrode's division | every chain bench |

## Benches and their limits of use

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at each corner.
The small-signal benches (chain_ac, chain_noise, chain_psrr, the loop benches) and chain_thd add a resistor across each diode pair for the operating point only, because ngspice cannot settle the string nodes below about 50 C; `doc/failures.md` gives the reason and the values.
chain_noise adds the junction noise that ngspice leaves out: 2q(If + Ir) for every diode pair and for the settle switches' junctions on the op-amp inputs, from replica junctions at the corner.
The function bench runs `pixel_config` in d_cosim from a 50 kHz clock, to cut its run time, and writes holds of 2^4 and 2^5 of its cycles (0.32 and 0.64 ms); the logic bench checks the product at 500 kHz. It and the settle bench start with the strings' wells preset to vref, their level with the switches closed, because charging them from 0 V takes about a minute at 0 C.
The power figure stops the configuration clock and counts the kit inverters that drive the switches, not the configuration register's own leakage or a clock's switching (about 0.1 to 0.3 uW more).
