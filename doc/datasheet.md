# Aegnode datasheet

Aegnode records the membrane potential of one cell through a 1 pF nanoelectrode and drives it, amplified about 250 times, onto a column line.
The electrode's double-layer capacitance couples the signal onto the pad, C1 (8 pF) carries it into a capacitive-feedback LNA, and a 4-bit variable-gain stage and a pfet source follower follow.
Both stages set their gain with capacitor ratios and their lower band edge with a pseudo-resistor: a string of anti-parallel pfet diodes across the feedback capacitor.
The channel runs from one supply of 1.7 to 1.9 V at 0 to 70 C on SKY130 and draws about 11 uW.

Every figure below is from `signoff run signoff/aegnode.toml` on the committed design, with code 1111 and referred to the electrode's source unless the row says otherwise.
The LNA core is drawn, and every bench simulates its C-only extraction; the other blocks are schematics with estimated wire loads.
The corners are tt (1.8 V, 27 C), ss_cold (slow, 1.7 V, 0 C, resistors and capacitors high), ff_hot (fast, 1.9 V, 70 C), and sf_hot and fs_hot (skewed, 1.7 V, 70 C), the hot ones with resistors and capacitors low; some rows add 0 and 70 C at each corner.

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
| LNA hold at power-up, wells from 0 V | 2^13 (16 ms) | 2^25 (67 s) | 2^29 (18 min), not established |
| LNA hold after a later request | 2^9 (1 ms) | 2^9 | 2^9 |
| rebuild hold | 2^16 (131 ms) | 2^22 (8.4 s) | 2^28 (9 min) |
| write hold | 2^9 (1 ms) | 2^9 | 2^9 |

| Time to record (column within 50 mV of its final level) | 70 C | 27 C | 0 C |
|---|---|---|---|
| after reset release | 0.33 s | 78 s | not established |
| after a settle request | 0.21 s | 8.5 s | not established |
| after a gain write | 0.09 s | 2.9 s | not established |

The 70 C figures are the settle rows at ff_hot, sf_hot and fs_hot (worst of the three), with the wells preset charged.
The 27 C figures are from `make settle-long` (tt, from empty wells, 100 s windows) and the 0 C attempt is `make settle-cold`; `doc/crossings.md` gives both runs.
At 0 C the column did not stay within 50 mV in 30 min windows, and the baseline that ngspice gives there moves with its current tolerance, so no 0 C time to record is stated.
The + input is held at vref only by its settle switch, whose off channel conducts almost nothing when cold, so a 0 C controller should repeat settle requests rather than rely on one long hold.

## Results

From the run of the committed design (`build/signoff/aegnode/spec/table.md` after `make signoff`), with the LNA core extracted.

| Row | Limit | Worst | Where | Range over runs |
|---|---|---|---|---|
| passband gain at 100 Hz | 200 to 320 V/V | 217.1 | ss_cold | 217.1 to 283.6 |
| upper -3 dB frequency, 0 and 70 C | 5 kHz or more | 10.7 kHz | ss_cold at 70 C | 10.7 to 14.8 kHz |
| lower -3 dB frequency at 70 C | 5 Hz or less | 3.37 Hz | sf_hot | 2.49 to 3.37 Hz |
| lower -3 dB frequency at 70 C, 20 mismatch samples at sf_hot | 5 Hz or less | 3.39 Hz | sf_hot | |
| input noise, 1 Hz to 5 kHz | 50 uVrms or less | 45.7 | sf_hot | 12.5 to 45.7 |
| vdd rejection at 100 Hz | 40 dB or more | 55.5 dB | ss_cold | 55.5 to 61.7 |
| vss rejection at 100 Hz | 40 dB or more | 47.5 dB | fs_hot | 47.5 to 60.0 |
| vdd and vss rejection, 30 mismatch samples at tt | 40 dB or more | 58.5, 60.0 dB | tt | |
| THD of 1 mV at 100 Hz | 1 % or less | 0.193 % | tt | 0.120 to 0.193 |
| THD, 10 mismatch samples at ss_cold | 1 % or less | 0.123 % | ss_cold | |
| power at tt | 15 uW or less | 10.6 uW | tt | |
| LNA loop phase margin, switch open and closed | 50 degrees or more | 59.9 | fs_hot | 59.9 to 68.5 |
| drawn core's loop alone, `signoff/lna_core.toml` | 50 degrees or more | 61.8 | fs_hot | |
| VGA loop phase margin, every code | 50 degrees or more | 77.2 | fs_hot, code 0 | 77.2 to 90.3 |
| bias start-up, 10 us and 1 ms ramps | 200 us or less | 20.5 us | ss_cold | 0 to 20.5 |
| bias start-up, 20 mismatch samples at ss_cold | 200 us or less | 21.1 us | ss_cold | |
| whole pixel with its logic from a supply ramp | 200 to 320 V/V | 216.5 | ss_cold | 216.5 to 283.0 (245.9 at tt) |
| model against transistors | 5 % or less | not built | | |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | Icarus | |
| logic slack and routing | | not built | | |

Stretch rows, printed and gating nothing: the lower corner at 70 C is 3.37 Hz against 1 Hz, and the noise 45.7 against 30 uVrms.

The project's own rows hold the design to budgets that the specification leaves to it.

| Project row | Limit | Worst | Where |
|---|---|---|---|
| diode pair, current at +100 mV over that at -100 mV | 0.9 to 1.1 | 1.0028 | ss_cold |
| LNA output offset from vref at 70 C, and over 20 mismatch samples at ff_hot | 130 mV or less | 89.4, 86.3 mV | fs_hot, ff_hot |
| VGA output offset from vref at 70 C, and over 20 mismatch samples at fs_hot | 250 mV or less | 219.1, 239.1 mV | ss_cold, fs_hot |
| time to record after power-up, 70 C holds | 0.3 s or less | 0.327 s, missed | ff_hot |
| time to record after a settle request | 0.3 s or less | 0.210 s | ff_hot |
| time to record after a gain write | 0.12 s or less | 0.095 s | sf_hot |
| largest distance from the final level after power-up, a request and a write | 0.3 V or less | 0.211, 0.212, 0.226 V | fs_hot, sf_hot |

The distance after each event is the VGA's own hot offset, held against its rest level while settle_vga is high, not clipping.
The time to record after power-up misses by 27 ms: after release the replica string's far node still moves towards its rest level, and the VGA multiplies what it couples onto the + input (`doc/failures.md`).

At sf_hot the noise splits into 29.6 uVrms from the LNA string, 12.5 from the replica network, 19.4 from the settle switches' junctions, 4.1 from the VGA string and 25.6 from everything else (op-amps, wells, resistors), as chain_noise prints them.
At tt the total is 13.1 uVrms, almost all of it the op-amps.

![Gain from the electrode's source at the five corners](chain_gain.png)

The plot is made by `doc/plots.py` from the chain_ac decks of the last run.
Below 10 mHz the curves show the electrode's own 10 TOhm leak: under about 2 mHz the pad follows the source resistively rather than through the 1 pF, so the gain rises above the passband before the LNA's high-pass takes over.
At 0 C this makes a peak of about five times the passband gain near 1 mHz.

![The whole pixel with its logic at tt](function.png)

The function bench at tt: reset, the holds written through the logic, the first settle request, a write of 0000 and one of 1111, then a 1 mV, 1 kHz tone.
The wells start preset to vref, so the drift that empty wells would cause after power-up is left to the settle records.

## Design

### LNA

The LNA is a two-stage op-amp with C1 = 8 pF from the pad to its inverting input and C2 = 40 fF back from its output, both from one 40 fF MIM unit, so the ratio of 200 holds at every capacitor corner.
The electrode (1 pF) and the pad's 0.1 pF to the bath divide the source by about 9.2 before C1, which is why C1 is large: the source sees about 0.87 pF in series into the op-amp's input.
The op-amp's input pair is 4 x w75/l0.5 a side, in its own n-well tied to the pair's common source, with pfet_01v8_lvt cascodes whose gates sit on vref (port vcasp) so that the pair's drains do not follow vss, and nfet cascodes on vcasn below them.
Its compensation capacitor (6.3 pF) returns to the nfet cascode's source, which keeps about 60 degrees of margin with the settle switch closed at fs_hot.
The string across C2 has ten pairs; each pair is about 16 TOhm at 27 C and 0.15 TOhm at 70 C (bench pair), so the stage's high-pass corner is near 2.5 Hz hot and far below 0.1 Hz cold.

The settle switch across C2 is a thick-oxide nfet (nfet_g5v0d10v5, w0.42/l1) in a p-well over deep n-well, with the p-well on vref.
Its junction on the op-amp input therefore has no bias, carries no leakage, and makes only 2q(If + Ir) of noise.
That noise is about a quarter of a thin-oxide switch's at 70 C, because the thick-oxide junction saturates at 16 fA against 71 fA.
It is 1 um long because its off channel sits across the string: at l = 0.5 it conducted 0.9 pS at sf and 70 C and raised the band edge to 5.2 Hz.
Even at l = 1 it conducts 0.39 pS at sf and 70 C with no voltage across it, so the band edge at 70 C relies on the LNA's rest offset of about 75 to 90 mV, and it is higher while that offset rebuilds after a settle request.

At 70 C the string's floating wells couple vss into the op-amp's input like a 7.5 fF capacitor (bench string_vss at fs_hot), against the 0.87 pF that carries the signal.
The op-amp's + input therefore sees a replica of that network: a second string of ten pairs from vref, with its own wells, coupled onto the + input by one 40 fF unit, and 58 units (2.3 pF) from the + input to vref.
The wells' current then reaches both inputs, and at twice the input node's own 1.16 pF the replica cancels half of it, for a quarter of the string's noise power.
A second thick-oxide switch holds the + input at vref while settle_lna is high; off, it is the + input's only DC path.
The coupling unit keeps the copy's own leakage drop (about 100 mV at 70 C) off the + input, where it would forward-bias both switches' junctions.

### Layout of the LNA core

`layout/lna_core.py` draws the core with gdstk (`make layout`), 180.8 by 160.9 um, 29,100 um2 by signoff's count.

![The LNA core](lna_core.png)

C1's 200 units and C2 sit in one array inside a ring of dummy units, over a local-interconnect vref shield; C2 sits at the array's top edge inside eight dummies, so that out leaves the array without passing a C1 plate.
The top plates (inn) are joined by a metal4 mesh, and every piece of inn and of the + input runs between vref lines of its own level, because Magic sends a wire's edge field to the substrate even over a shield.
The input pair is a common-centroid array with dummies in its own n-well, the load mirror's series devices are interleaved finger by finger, and the compensation capacitor lies over the mirror.
The two strings lie side by side above the array, one well per node, with vref lines between them, and each switch has its own p-well and deep n-well.
The wells' junctions are not layout devices in the kit's Magic rules, so `cells/aeg_lna_wells.spice` places them on the core's labelled ports at the drawn sizes.
The original site was 126 by 126 um for the whole pixel, so the drawn LNA core alone is already 1.8 times that; the 8 pF C1, the 2.3 pF of the replica and the 6.3 pF compensation capacitor take most of it.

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
Reset closes both settle switches and keeps them closed; the controller writes the three holds for its temperature (table above) and then sends a settle request, whose LNA hold is the power-up hold that charges the wells.
settle_vga stays high after every fall of settle_lna for the rebuild hold, while the LNA's rest offset returns through its string, and after every write for the write hold, because a code change moves units between the LNA output and vref and steps the VGA output by the LNA's offset times the switched units.
One rule is not carried out by the logic and must be kept by the array's controller: release settle_vga near the signal's mean and repeat the write if the column's baseline is off.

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
| replica of the string's well network on the LNA's + input | the hot wells alone leave about 1.6 dB of vss rejection at fs_hot | chain_psrr at fs_hot: 41.8 dB on the schematic before, 47.5 dB on the extracted core after |
| holds written by the controller, switches closed from reset | the wells charge from 0 V through the diodes, minutes at 0 C | settle rows at the hot corners, `make settle-long` |
| gain referred to the electrode's source | the specification's rows include the electrode's division | every chain bench |

## Benches and their limits of use

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at each corner.
The small-signal benches (chain_ac, chain_noise, chain_psrr, the loop benches) and chain_thd add a resistor across each diode pair for the operating point only, because ngspice cannot settle the string nodes below about 50 C; `doc/failures.md` gives the reason and the values.
chain_noise adds the junction noise that ngspice leaves out: 2q(If + Ir) for every diode pair and for the settle switches' junctions on the op-amp inputs, from replica junctions at the corner.
The function bench runs `pixel_config` in d_cosim from a 50 kHz clock, to cut its run time, and writes holds of 2^4 and 2^5 of its cycles (0.32 and 0.64 ms); the logic bench checks the product at 500 kHz. It and the settle bench start with the strings' wells preset to vref, their level with the switches closed, because charging them from 0 V takes about a minute at 0 C.
The power figure stops the configuration clock and counts the kit inverters that drive the switches, not the configuration register's own leakage or a clock's switching (about 0.1 to 0.3 uW more).
