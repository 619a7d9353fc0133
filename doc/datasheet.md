# PGA for a direct-conversion receive baseband, IHP SG13G2, 3.3 V

## Description

The IP amplifies the I or Q baseband of a direct-conversion receiver by 0 to 31 dB in 1 dB steps, set by five static gain pins. It is built on the sg13_hv MOS devices of IHP SG13G2 and runs from 3.3 V. A PMOS source follower takes the input from a 100 ohm differential source, three DC-coupled gain stages set the gain, and a second PMOS follower drives 2 pF per side. An offset loop senses the outputs and trims the input followers' currents, so a DC offset at the input is removed with a high-pass corner under 200 kHz at every code.

Each gain stage is an NMOS differential pair with NMOS diode loads, built from unit devices that carry their own bias current. A gain bit moves its units from the load side to the input side, so a stage with k0 fixed and M switched units per side and n of them on the input side has the gain

    A = beta (k0 + n) / (k0 + M - n) = beta (k + x) / (k - x),   k = k0 + M/2,   x = n - M/2

where beta is a unit's input gm over its load gm (gmb included). In dB this is close to linear in x, the pseudo-exponential law. The range is split over three stages, 0/16 dB (G4), 0/8 dB (G3) and 0 to 7 dB (G2 to G0), so that each keeps its shape error small.

```
 INP,INN -> [input buffer] -> [gain16] -> [gain8] -> [fine] -> [output buffer] -> OUTP,OUTN
 100 ohm     PMOS SF           G4          G3       G2..G0     PMOS SF            2 pF each
               ^  ^                                                                  |
               GP GN <------- [offset loop: degenerated OTA, C_I, GN replica] <------+
 IBIAS -> [bias] -> one current to each block
```

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 2.97 to 3.63 V |
| VSS | ground | |
| INP, INN | analog input | differential input from a 100 ohm differential source |
| OUTP, OUTN | analog output | differential output, 2 pF per side |
| G4, G3, G2, G1, G0 | digital input | static gain code, 3.3 V CMOS; gain = 16 G4 + 8 G3 + 4 G2 + 2 G1 + G0 dB above code 0 |
| IBIAS | analog input | 10 uA bias current into the pin, which ends in an NMOS diode to VSS |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 2.97 | 3.3 | 3.63 | V |
| Temperature | -40 | 27 | 85 | C |
| Input common mode | 0.6 | 0.9 | 1.1 | V |
| Load per output | | 2 | | pF |
| Bias current into IBIAS | | 10 | | uA |
| Source impedance, differential | | 100 | | ohm |

## Electrical characteristics

Transistor figures are from the whole chain on transistors, with the fine stage simulated from its extracted layout (Magic, capacitance only) and every other block from its schematic with estimated wire loads. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.97 V, -40 C), slow_hot (ss, 2.97 V, 85 C) and fast_hot (ff, 3.63 V, 85 C), with the passives at their worst case at the slow corners. Typ is the tt figure.

<!-- BEGIN characteristics (written by pga/datasheet.py) -->

Made by `signoff run signoff/pga.toml` at revision f9a5c43, at the corners tt, slow_cold, slow_hot and fast_hot. Transistor figures are from the whole chain with the fine stage extracted and every other block from its schematic; model figures are from the model fed by block simulations in the same run.

| Parameter | Min | Typ | Max | Unit | Conditions | Source |
|---|---|---|---|---|---|---|
| Gain at code 0 | -0.266 | 0.288 | 0.288 | dB | at 1 MHz, 4 corners | transistors, fine stage extracted |
| Gain at code 31 | 30.7 | 31.4 | 31.4 | dB | at 1 MHz, 4 corners | transistors, fine stage extracted |
| Gain step | 0.888 |  | 1.14 | dB | 31 steps, 4 corners | transistors, fine stage extracted |
| Gain error against code 0 | -0.184 |  | 0.228 | dB | 4 corners | transistors, fine stage extracted |
| -3 dB bandwidth | 78.3 | 96.2 | 120 | MHz | code 31, 2 pF per side, 4 corners | transistors, fine stage extracted |
| High-pass corner | 68.6 | 99.4 | 143 | kHz | highest of the 32 codes, 4 corners | transistors, fine stage extracted |
| Gain peaking | 0.193 | 0.311 | 0.49 | dB | above the 10 MHz gain, 32 codes, 4 corners | transistors, fine stage extracted |
| Offset-loop phase margin | 82.9 | 85.1 | 86.2 | deg | codes 0 and 31, 4 corners | transistors, fine stage extracted |
| Input noise density | 7.75 | 9.01 | 10.6 | nV/rtHz | 10 MHz, code 31, 100 ohm source, 4 corners | transistors, fine stage extracted |
| Supply current | 2.42 | 2.42 | 2.42 | mA | code 31, tt only | transistors, fine stage extracted |
| Output 1 dB compression | 1.56 | 1.89 | 2.12 | V | peak differential, 10 MHz, code 31, 4 corners | transistors, fine stage extracted |
| Gain rise up to 0.5 V out | 0 | 0.213 | 0.446 | dB | 10 MHz, code 31, 4 corners | transistors, fine stage extracted |
| HD3 at 0.5 V out | -47 | -40 | -34.1 | dBc | 10 MHz, code 31, 4 corners | transistors, fine stage extracted |
| Follower start, code 0 | 10.3 | 15.7 | 23.7 | us | from a 2 us supply ramp, 4 corners | transistors, fine stage extracted |
| Follower start, code 31 | 1.9 | 3.42 | 5.7 | us | from a 2 us supply ramp, 4 corners | transistors, fine stage extracted |
| Transient gain, code 31 over code 0 | 30.9 | 31.1 | 31.3 | dB | 1 MHz tone, 4 corners | transistors, fine stage extracted |
| Worst step error | 0.0586 | 0.0586 | 0.153 | dB | largest distance of a step from 1 dB, 4 corners | model |
| Worst step error | 0.0607 | 0.0607 | 0.142 | dB | same run as the model's, 4 corners | transistors, fine stage extracted |
| Model against transistors | 0.00206 | 0.00206 | 0.0111 | dB | difference of the worst step errors, 4 corners | model |
| Input noise density | 7.75 | 9.01 | 10.6 | nV/rtHz | 10 MHz, code 31, 4 corners | model |
| gain16 k | 3.38 | 3.38 | 3.38 | units | k0 + M/2 in switched units, 4 corners | model |
| gain16 beta | 1.55 | 1.64 | 1.69 |  | unit input gm over unit load gm, 4 corners | model |
| gain8 k | 14.8 | 14.9 | 14.9 | units | k0 + M/2 in switched units, 4 corners | model |
| gain8 beta | 1.89 | 1.94 | 1.96 |  | unit input gm over unit load gm, 4 corners | model |
| fine k | 34 | 34 | 34 | half units | k0 + M/2 in switched half units, 4 corners | model |
| fine beta | 2.11 | 2.19 | 2.21 |  | unit input gm over unit load gm, 4 corners | model |

Under mismatch (transistors, fine stage extracted):

| Parameter | Corner | Mean less 3 sigma | Mean plus 3 sigma | Unit | Samples |
|---|---|---|---|---|---|
| Smallest gain step | tt | 0.885 | 1.04 | dB | 20 |
| Largest gain step | tt | 0.984 | 1.17 | dB | 20 |
| Least gain error | tt | -0.15 | 0.022 | dB | 20 |
| Greatest gain error | tt | -0.09 | 0.312 | dB | 20 |
| Residual output offset, 20 mV input offset of either sign | tt | -8.35 | 8.86 | mV | 30 |
| Residual output offset, 20 mV input offset of either sign | slow_cold | -11.4 | 12.2 | mV | 30 |
| Residual output offset, 20 mV input offset of either sign | slow_hot | -8.52 | 8.89 | mV | 30 |
| Residual output offset, 20 mV input offset of either sign | fast_hot | -6.14 | 6.49 | mV | 30 |

Levels of the gain stages at slow_cold (2.97 V, -40 C), every bit high, from the model's block simulations in the same run:

| Stage | Input common mode | Tail node | Output common mode | Load Vgs | Input Vgs |
|---|---|---|---|---|---|
| gain16 | 1.94 V | 0.89 V | 1.63 V | 1.34 V | 1.05 V |
| gain8 | 1.63 V | 0.65 V | 1.64 V | 1.33 V | 0.98 V |
| fine | 1.64 V | 0.55 V | 1.26 V | 1.71 V | 1.10 V |

<!-- END characteristics -->

Mismatch at every corner meets every row, with the least margin on the smallest step at slow_cold, 0.716 dB at 3 sigma (`make spread` at revision 0677ba3, `doc/runs/spread.md`). At slow_cold with 1.2 V of input common mode that step is 0.496 dB at 3 sigma and misses the row, so the input common-mode range is stated up to 1.1 V, where it is 0.572 dB (same record). The crossings that the corners leave out (fast_cold, fast_hot at 2.97 V, slow_cold at 3.63 V, and the passives skewed against the transistors) met every row before gain16's loads were lengthened (`make crossings` at revision dd942ec, `doc/runs/crossings.md`) and have not been run again since.

## Curves

All curves are drawn by `pga/plots.py` from the run folders of the same `signoff run` as the table above (`make datasheet`).

![Gain against frequency at the 32 codes, tt](plots/gain_frequency.png)

![Step error and gain error against code at each corner, transistors and model](plots/step_error.png)

![Offset-loop high-pass response at codes 0, 15, 16 and 31, tt](plots/highpass.png)

![Input-referred noise spectrum at code 31](plots/noise.png)

![Gain and HD3 against output amplitude at 10 MHz and code 31](plots/linearity.png)

![Residual output offset over the mismatch samples](plots/offset_histogram.png)

## Gain cell

![Gain8, the 0/8 dB stage (xschem)](pga_gain8_schematic.png)

The input units sit on tails that are switched in their drains, so a code change never pulls the shared bias lines. A load unit is switched at its gate, to VDD when it is on and to a local rail near 1 V when it is off. Per bit, a PMOS source feeds each output while the bit is high and an NMOS bleed sinks the same current while it is low, so the loads always carry their unit current. The fine stage is built from half units (input 1.2/1 um, load 0.5/2.6 um, 8 uA) so that its loads keep 0.35 V or more of overdrive at 0.5 V peak differential output.

| Stage | Bits | Units per side, fixed : switched | k | beta |
|---|---|---|---|---|
| gain16 | G4 | 1.875 : 3 | 3.38 | 1.64 (4.3 dB) |
| gain8 | G3 | 11.46 : 7 | 14.9 | 1.94 (5.8 dB) |
| fine | G2, G1, G0 | 27 : 8, 4, 2 (half units) | 34.0 | 2.19 (6.8 dB) |

k and beta are the model's at tt, from the block simulations of the model testbench (the characteristics table gives them at every corner). k is counted in switched units, with k0 taken as the fixed part's input gm in switched units, which is why it need not be a whole number.

## Offset loop

![Offset loop (xschem)](pga_dcoc_schematic.png)

A five-transistor OTA with rhigh source degeneration senses the outputs and integrates on C_I (15 pF), which is returned to GN so that the trims start balanced at power-up. GP drives the P-side trim of the input followers and GN, held low-impedance by a replica of the OTA's mirror at its balanced current, drives the N side. While G4 is low the OTA's tail is tripled and its degeneration shortened, which triples its Gm, so the loop at the low codes, whose chain gain is 16 dB lower, settles faster after power-up.

## Layout

![Fine stage layout](pga_fine_layout.png)

The fine stage is drawn in Magic by `layout/pga_fine.tcl`: each side's input and load units in a common-centroid array with dummies at the ends, the tails, sources and bleeds as matched rows, and substrate and well ties. It passes the kit's KLayout DRC and netgen's LVS (`signoff run signoff/pga_fine.toml`), and covers 54,686 um2. The other blocks are not drawn.

## Changes from the published circuit

The gain law and the offset loop follow "A binary-weighted 64-dB programmable gain amplifier with a DCOC and AB-class buffer" (Journal of Semiconductors, 2012), sections 2.2 and 2.3, which is a 1.8 V circuit in a 0.18 um process. The changes are these.

**Supply and device flavour.** Directly cascaded diode-loaded stages stack a load Vgs (with body effect, since the load's source is the output and its body is at VSS), an input Vgs and the room for a tail source and its switch. In sg13_lv at 1.2 V less 10 % and slow_cold, a diode load at 8 uA leaves its output at 0.51 V and the next input device leaves 0.10 V for its tail (`make headroom`, `doc/runs/headroom.md`), too little for a current source and a switch in series. On sg13_hv at 3.3 V the levels at slow_cold are those in the last table of the electrical characteristics: every tail node sits at 0.55 V or more.

**Number of stages.** The published circuit tunes 0 to 15 dB in one fine stage of four bits. With ideal units, one stage over 15 dB puts its code gains up to 0.17 dB off a straight line and its steps between 0.94 and 1.10 dB, while the drawn fine stage over 7 dB stays within 0.02 dB with steps of 1.02 to 1.06 dB (model, `make shape`, `doc/runs/shape.md`). With real units the output conductance adds to this, so the range is split into 16, 8 and 7 dB stages.

**Coarse stages.** The published circuit reaches 64 dB with two 0/32 dB stages on one bit and a 0/16 dB stage. This IP needs 31 dB, so it has one 0/16 dB and one 0/8 dB stage.

**k and beta.** The paper states neither figure. From its equations (4) to (6), a fine stage of 15 binary units with 1 dB steps at mid-range needs k = 40 lg e = 17.4 in the notation above (its own k, the fixed units, is 9.9), and a 0 dB minimum needs beta = 2.52 (8.0 dB).

| Stage | This IP, k | This IP, beta | Published, k | Published, beta |
|---|---|---|---|---|
| 16 dB coarse | 3.38 | 1.64 | not stated | not stated |
| 8 dB coarse | 14.9 | 1.94 | no such stage | |
| fine | 34.0 (half units, M = 14) | 2.19 | 17.4 (derived, M = 15) | 2.52 (derived) |

**Output buffer.** The published class AB buffer drives a resistive load. This IP drives 2 pF per side with a class A PMOS follower at about 300 uA per side.

## Limitations

- Only the fine stage is drawn. The other blocks are simulated from their schematics with estimated wire loads.
- Start-up: after the supply ramps, the input followers take up to 23.7 us at code 0 and 5.7 us at code 31 to come within 10 % of their current (function testbench, table above).
- Linearity: the gain rises by up to 0.45 dB below 0.5 V peak differential output at 10 MHz and code 31, and by up to 3 dB above it before it compresses (p1db testbench, linearity curve).
- Ratings: at 3.63 V the gain-pin inverters and the switches that they drive see the full supply across their gates, and the fine stage's off load units see up to 3.07 V from gate to drain at fast_hot, over the kit's 3.0 V rating (`make soa`, `doc/runs/soa.md`).
- The 15-to-16 step spreads from 0.89 dB at slow_cold to 1.09 dB at fast_hot (characteristics table), and gain16's high-state gain spread by 0.042 dB (1 sigma) against the plan's 0.5 % node budget when last measured, before its loads were lengthened. Every row of the specification is still met. These items, with every other open one, are listed in `signoff/pending`.
