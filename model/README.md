# Verilog-A model of the channel

`aegnode.va` is the pixel as a behavioural model with the ports of `aeg_pixel`, so a deck can put it where the transistors were, in the same fixture.
OpenVAF compiles it (`make model` writes `build/model/aegnode.osdi`), and a deck loads it with `pre_osdi` at the top of its `.control` block.

## Equations

Each stage is a capacitive-feedback amplifier written out as its parts.

| Part | LNA | VGA |
|---|---|---|
| input capacitance | `c1` from the pad into the op-amp input, `cpad` to vss | `c0 + k cu` from the LNA output, `(15 - k) cu` from vref |
| feedback capacitance | `c2l` | `c2v` |
| string | `rl`, 10 equal sections with a well `cwl` at each inner node | `rv`, 14 sections, wells `cwv` |
| settle switch | `goffl` when open, `gon` when settle_lna is high | `goffv`, `gon` |
| op-amp | one pole: `a0l`, unity gain at `gbwl`, input capacitance `cinl` | `a0v`, `gbwv`, `cinv` |
| offset at the output, from the wells' leakage | `offl` | `offv` |

The gain code k is read from g0 to g3 and the switches from their pins, each through a smooth step at half the supply.
The drawn LNA core couples its output onto the op-amp's + input (`epsl`, about 1.2e-4): this raises the LNA's gain by about 2.5 % and the pad's load by the same share.
The follower gives `vfol + gf V(vga)` and drives the column through `rsel` while sel is high.
The upper band edge comes from each op-amp's one pole, and the lower edge from the string's RC ladder against C2, which gives the peaking that the chain shows at 70 C (2.5 to 2.9 dB above the passband at 10 Hz).

The noise sits at the LNA alone: white (`enl`, V2/Hz) and 1/f (`kfl`, V2 at 1 Hz) voltage noise at the op-amp input, `kstrl` times 4kT/R in every section of the string, and a white current `injl` (A2/Hz) into the op-amp input for the settle switches' junctions and channels.
The VGA's noise reaches the electrode divided by the LNA's gain, and leaving it out puts the model 0.8 to 1.7 % under the chain.

The string's rows carry teraohms when cold, below ngspice's pivot tolerance, so every row of a string is written as its current times one section's resistance.

## Parameters from the block runs

`bench.py` is the signoff command bench `model`. It runs one deck with two separate blocks at the corner (`benches/model_blocks.sp`): the LNA with its own bias, driven from the electrode as in the fixture and loaded by the VGA's input bank, and the VGA with the follower, the select switch and the column, driven through 1 kOhm at codes 1111 and 0000. `extract.py` then takes:

- C1 from the current into the pad over the voltage across C1 at 100 Hz;
- the string of each stage by fitting the current through the input capacitors against (s C2 + ladder + G) across the feedback network plus s Cin at the op-amp input, from a thirtieth of the stage's corner up to 1 kHz, with C2 then set by the admittance at 100 Hz;
- each op-amp's DC gain and unity-gain frequency from its own input and output;
- C0 and Cu from the VGA's gains at 0000 and 1111, the follower's gain at 100 Hz, and the offsets and the column's level from the operating point;
- the noise weights by fitting the LNA block's input noise (with the junction noise sources of `chain_noise.sp`) with the model's own spectra, each source alone at unit density (`benches/model_noise.sp`).

The bench leaves `aegnode_pixel.spice` in its run folder: the subcircuit `aeg_pixel` as the model with that corner's parameters.
A deck includes it in place of `cells/aeg_pixel.spice` and puts `pre_osdi aegnode.osdi` in its control block.

## Against the transistors

The bench then runs the model in the fixture (`benches/model_pixel.sp`) and the transistor chain (`benches/model_chain.sp`), each at the 16 codes (a one-point AC at 100 Hz after each code's operating point), then at code 1111 a sweep from 10 uHz and the input noise from 1 Hz to 5 kHz.
The chain has the drawn LNA core's C-only extraction and every other block as its schematic. The figures below come from `signoff sim` of the bench at each corner.

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| largest gain error over the 16 codes | 0.0016 % | 0.0003 % | 0.0005 % | 0.0005 % | 0.0003 % |
| gain at 100 Hz, 1111, model / chain (V/V) | 246.10 / 246.11 | 217.15 / 217.15 | 281.63 / 281.63 | 283.62 / 283.62 | 281.13 / 281.12 |
| lower -3 dB frequency, model / chain (Hz) | 0.0781 / 0.0779 | 3.106e-4 / 3.070e-4 | 3.292 / 3.291 | 3.367 / 3.367 | 3.155 / 3.153 |
| error of the lower edge | 0.27 % | 1.17 % | 0.013 % | 0.011 % | 0.041 % |
| gain at 10 Hz, error | 0.0001 dB | 0.0001 dB | 0.014 dB | 0.015 dB | 0.011 dB |
| input noise, model / chain (uVrms) | 12.97 / 13.07 | 12.37 / 12.51 | 44.87 / 45.61 | 44.88 / 45.67 | 44.89 / 45.62 |
| upper -3 dB frequency, model / chain (kHz) | 12.72 / 12.20 | 12.08 / 11.67 | 12.98 / 12.49 | 12.55 / 12.05 | 14.17 / 13.63 |
| whole bench, one thread | 46 s | 38 s | 31 s | 33 s | 33 s |

Each block's gain at 100 Hz is the model's by construction, so what the comparison tests is that the blocks add up to the chain (pad divider, loading, follower) and that the gain follows the code between 0000 and 1111.
The upper edge is 4 % high because each op-amp is one pole. Nothing holds it.

A 1 s transient of the model in the fixture with a 1 mV, 1 kHz tone, settle pins low and 20 us steps took 3.5 s at tt.
