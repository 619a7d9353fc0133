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
| Input common mode | 0.6 | 0.9 | 1.2 | V |
| Load per output | | 2 | | pF |
| Bias current into IBIAS | | 10 | | uA |
| Source impedance, differential | | 100 | | ohm |

## Electrical characteristics

Transistor figures are from the whole chain on transistors, with the fine stage, both buffers, gain16 and gain8 simulated from their extracted layouts (Magic, capacitance only), the bias block and the offset loop from their schematics, and estimated wire loads between the blocks. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.97 V, -40 C), slow_hot (ss, 2.97 V, 85 C) and fast_hot (ff, 3.63 V, 85 C), with the passives at their worst case at the slow corners. Typ is the tt figure.

<!-- BEGIN characteristics (written by pga/datasheet.py) -->

Made by `signoff run signoff/pga.toml` at revision 6145c19, at the corners tt, slow_cold, slow_hot and fast_hot. Transistor figures are from the whole chain with pga_fine, pga_input_buffer, pga_gain16, pga_gain8 and pga_output_buffer extracted and every other block from its schematic; model figures are from the model fed by block simulations in the same run.

| Parameter | Min | Typ | Max | Unit | Conditions | Source |
|---|---|---|---|---|---|---|
| Gain at code 0 | -0.243 | 0.331 | 0.331 | dB | small signal (AC at 1 MHz), 4 corners | transistors, drawn blocks extracted |
| Gain at code 31 | 30.8 | 31.5 | 31.5 | dB | small signal (AC at 1 MHz), 4 corners | transistors, drawn blocks extracted |
| Gain step | 0.951 |  | 1.17 | dB | small signal (AC at 1 MHz), 31 steps, 4 corners | transistors, drawn blocks extracted |
| Gain error against code 0 | -0.146 |  | 0.296 | dB | small signal (AC at 1 MHz), 4 corners | transistors, drawn blocks extracted |
| -3 dB bandwidth | 64.7 | 79.1 | 102 | MHz | code 31, 2 pF per side, 4 corners | transistors, drawn blocks extracted |
| High-pass corner | 69.1 | 100 | 145 | kHz | highest of the 32 codes, 4 corners | transistors, drawn blocks extracted |
| Gain peaking | 0.207 | 0.336 | 0.523 | dB | above the 10 MHz gain, 32 codes, 4 corners | transistors, drawn blocks extracted |
| Offset-loop phase margin | 82.8 | 85 | 86.2 | deg | codes 0, 15, 16 and 31, 4 corners | transistors, drawn blocks extracted |
| Input noise density | 7.61 | 8.85 | 10.4 | nV/rtHz | 10 MHz, code 31, 100 ohm source, 4 corners | transistors, drawn blocks extracted |
| Supply current | 2.61 | 2.61 | 2.61 | mA | code 31, tt only | transistors, drawn blocks extracted |
| Output 1 dB compression | 1.55 | 1.88 | 2.11 | V | peak differential, 10 MHz, code 31, 4 corners | transistors, drawn blocks extracted |
| Gain rise up to 0.5 V out | 0 | 0.212 | 0.446 | dB | 10 MHz, code 31, 4 corners | transistors, drawn blocks extracted |
| HD3 at 0.5 V out | -46.1 | -40.1 | -34.1 | dBc | 10 MHz, code 31, 4 corners | transistors, drawn blocks extracted |
| Follower start, code 0 | 10.3 | 15.8 | 23.7 | us | from a 2 us supply ramp, 4 corners | transistors, drawn blocks extracted |
| Follower start, code 31 | 1.89 | 3.4 | 5.75 | us | from a 2 us supply ramp, 4 corners | transistors, drawn blocks extracted |
| Transient gain, code 31 over code 0 | 31 | 31.2 | 31.3 | dB | 1 MHz tone, 4 corners | transistors, drawn blocks extracted |
| Worst step error | 0.0599 | 0.0599 | 0.176 | dB | largest distance of a step from 1 dB, 4 corners | model |
| Worst step error | 0.0621 | 0.0621 | 0.167 | dB | same run as the model's, 4 corners | transistors, drawn blocks extracted |
| Model against transistors | 0.00219 | 0.00219 | 0.0118 | dB | difference of the worst step errors, 4 corners | model |
| Input noise density | 7.61 | 8.85 | 10.4 | nV/rtHz | 10 MHz, code 31, 4 corners | model |
| gain16 k | 3.38 | 3.38 | 3.38 | units | k0 + M/2 in switched units, 4 corners | model |
| gain16 beta | 1.54 | 1.63 | 1.68 |  | unit input gm over unit load gm, 4 corners | model |
| gain8 k | 14.8 | 14.9 | 14.9 | units | k0 + M/2 in switched units, 4 corners | model |
| gain8 beta | 1.89 | 1.94 | 1.96 |  | unit input gm over unit load gm, 4 corners | model |
| fine k | 34 | 34 | 34 | half units | k0 + M/2 in switched half units, 4 corners | model |
| fine beta | 2.11 | 2.19 | 2.21 |  | unit input gm over unit load gm, 4 corners | model |

Under mismatch (transistors, drawn blocks extracted), the gain rows at small signal (AC at 1 MHz):

| Parameter | Corner | Mean less 3 sigma | Mean plus 3 sigma | Unit | Samples |
|---|---|---|---|---|---|
| Smallest gain step | tt | 0.964 | 0.987 | dB | 20 |
| Smallest gain step | slow_cold | 0.853 | 1.05 | dB | 20 |
| Smallest gain step | slow_hot | 0.921 | 1 | dB | 20 |
| Smallest gain step | fast_hot | 0.95 | 0.972 | dB | 20 |
| Largest gain step | tt | 0.99 | 1.19 | dB | 20 |
| Largest gain step | slow_cold | 0.99 | 1.18 | dB | 20 |
| Largest gain step | slow_hot | 1.06 | 1.24 | dB | 20 |
| Largest gain step | fast_hot | 1.06 | 1.3 | dB | 20 |
| Least gain error | tt | -0.0993 | 0.000199 | dB | 20 |
| Least gain error | slow_cold | -0.00177 | 0.00143 | dB | 20 |
| Least gain error | slow_hot | -0.176 | -0.0372 | dB | 20 |
| Least gain error | fast_hot | -0.203 | -0.0885 | dB | 20 |
| Greatest gain error | tt | 0.0422 | 0.325 | dB | 20 |
| Greatest gain error | slow_cold | 0.177 | 0.48 | dB | 20 |
| Greatest gain error | slow_hot | -0.00568 | 0.206 | dB | 20 |
| Greatest gain error | fast_hot | -0.00385 | 0.268 | dB | 20 |
| Residual output offset, 20 mV input offset of either sign | tt | -8.15 | 7.24 | mV | 30 |
| Residual output offset, 20 mV input offset of either sign | slow_cold | -11.2 | 10.3 | mV | 30 |
| Residual output offset, 20 mV input offset of either sign | slow_hot | -8.11 | 7.14 | mV | 30 |
| Residual output offset, 20 mV input offset of either sign | fast_hot | -6.23 | 5.33 | mV | 30 |

Levels of the gain stages at slow_cold (2.97 V, -40 C), every bit high, from the model's block simulations in the same run:

| Stage | Input common mode | Tail node | Output common mode | Load Vgs | Input Vgs |
|---|---|---|---|---|---|
| gain16 | 1.94 V | 0.89 V | 1.62 V | 1.35 V | 1.05 V |
| gain8 | 1.62 V | 0.64 V | 1.64 V | 1.33 V | 0.98 V |
| fine | 1.64 V | 0.55 V | 1.26 V | 1.71 V | 1.10 V |

<!-- END characteristics -->

Under mismatch at every corner (`make spread` at revision da37c88, drawn blocks extracted) every row is met, with the least margin on the smallest step at slow_cold (0.814 dB at 3 sigma against 0.5 dB) and the largest at fast_hot (1.301 dB against 1.5 dB). Over the input common-mode range the binding cases are 1.2 V at slow_cold, where the smallest step is 0.579 dB at 3 sigma, and 0.6 V at fast_hot, where the largest is 1.449 dB. With ss MOS and bcs passives at 1.2 V the smallest step is 0.544 dB. The input common-mode range is therefore stated as 0.6 to 1.2 V. The crossings meet every row, the lowest bandwidth being 67.5 MHz with fast MOS and wcs passives (`make crossings` at revision da37c88). At 3.63 V the kit's rating check finds no device past 3.0 V between gate, drain and source after start-up and with a 0.5 V tone, other than the gain-pin inverters (`make soa` at revision da37c88, `doc/runs/soa.md`). The records are in `doc/runs/`.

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
| gain16 | G4 | 1.875 : 3 | 3.38 | 1.63 (4.3 dB) |
| gain8 | G3 | 11.46 : 7 | 14.9 | 1.94 (5.8 dB) |
| fine | G2, G1, G0 | 27 : 8, 4, 2 (half units) | 34.0 | 2.19 (6.8 dB) |

k and beta are the model's at tt, from the block simulations of the model testbench (the characteristics table gives them at every corner). k is counted in switched units, with k0 taken as the fixed part's input gm in switched units, which is why it need not be a whole number.

## Offset loop

![Offset loop (xschem)](pga_dcoc_schematic.png)

A five-transistor OTA with rhigh source degeneration senses the outputs and integrates on C_I (15 pF), which is returned to GN so that the trims start balanced at power-up. GP drives the P-side trim of the input followers and GN, held low-impedance by a replica of the OTA's mirror at its balanced current, drives the N side. While G4 is low the OTA's tail is tripled and its degeneration shortened, which triples its Gm, so the loop at the low codes, whose chain gain is 16 dB lower, settles faster after power-up.

## Layout

Five blocks are drawn, each by its own Magic script in `layout/` on shared row and array procedures (`layout/rows.tcl`). Each passes the kit's KLayout DRC with no error and netgen's LVS, and is signed off on its own row by its own configuration. The bias block and the offset loop are not drawn yet.

| Block | Matching | Area (um2) | Own row | Figure, extracted |
|---|---|---|---|---|
| pga_fine | unit rows in common centroid, centred mirror arrays | 59,629 | Worst of the seven steps from 1 dB (dB) | 0.040 (worst corner) |
| pga_input_buffer | followers in wells of their own, interdigitated, sources in common centroid | 4,908 | Bandwidth from 100 ohm, loaded by gain16 (MHz) | 436 (worst corner) |
| pga_gain16 | unit rows in common centroid, centred mirror arrays | 59,299 | 16 dB step from 16 dB (dB) | 0.089 (worst corner) |
| pga_gain8 | unit rows in common centroid, centred mirror arrays | 41,828 | 8 dB step from 8 dB (dB) | 0.111 (worst corner) |
| pga_output_buffer | followers in wells of their own, interdigitated, sources in common centroid | 8,911 | Bandwidth into 2 pF, driven by the fine stage (MHz) | 139 (worst corner) |

The figures come from the drawn blocks' own configurations in the clean-clone run at revision 2380c1a.

In the gain stages the input and load units of each side sit in common-centroid rows with a dummy at either end, and the mirror family (tails, sources, bleeds, references and feeder) in one NMOS and one PMOS array. Each array is centrosymmetric: its right half is its left half turned by 180 degrees, so a linear gradient cancels for every device, and the references and feeder sit innermost. The buffers' followers sit in n-wells on their own sources, interdigitated with dummies, and their sources in common-centroid rows.

![Fine stage layout](pga_fine_layout.png)

![gain16 layout](pga_gain16_layout.png)

![gain8 layout](pga_gain8_layout.png)

![Input buffer layout](pga_input_buffer_layout.png)

![Output buffer layout](pga_output_buffer_layout.png)

## AGC

The top cell pga_agc wraps the same core with a level detector, five level shifters and the AGC logic, and holds the output's peak differential amplitude between VLO = 0.25 V and VHI = 0.40 V. The gain pins of pga stay static, and every row above is judged on pga. At these output levels the low codes and code 16 compress, so the small-signal gain law above does not hold there (see Limitations).

| Pin | Type | Function |
|---|---|---|
| VDDD | supply | logic supply, 1.08 to 1.32 V |
| CLK | digital input | 20 MHz clock, VDDD levels |
| RST_N | digital input | asynchronous reset, low active, released on the clock; the code goes to 31 |
| AGC_EN | digital input | high: the loop sets the code; low: the code follows MAN4 to MAN0 |
| MAN4 to MAN0 | digital input | code in manual mode, changed synchronously to CLK (every bit settled between the same two edges). An asynchronous change of several bits can show an intermediate code for one clock cycle |
| CODE4 to CODE0 | digital output | the code on the gain pins |

**Modes.** With AGC_EN low the code follows MAN, three clock edges after MAN changes. Each MAN bit is synchronised on its own, so MAN must change synchronously to CLK, with every bit settled between the same two edges. An asynchronous change of several bits that straddles an edge can put an intermediate code on the gain pins for one clock cycle (code 0 or 31 between 15 and 16). With AGC_EN high the loop works in windows of W = 64 clock cycles (3.2 us), each opened by a one-cycle CLR pulse that clears the detector's hit latches. The first four cycles of a window carry hits from before the clear and are not counted. A HI hit lowers the code at once, by 4 codes if it comes within the first four counted cycles and by 1 otherwise. A window that ends without a HI or a LO raises the code by 1, and the code saturates at 0 and 31. Every code change is followed by B = 32 cycles (1.6 us) of blanking before the next window opens.

**Blanking.** B comes from single-code and coarse steps at slow_cold and fast_hot at codes 1 to 2, 7 to 8, 15 to 16, 28 to 29, 31 to 27 and 17 to 13, both ways, with a 1 MHz tone near 0.3 V (`make agc-steps`, `doc/runs/agc_steps.md`, extracted blocks). Single-code steps settle inside 0.25 dB of their final peak within 0.26 us, and coarse steps stay inside 0.5 dB and reach 0.25 dB within 4.25 us.

**Attack and decay.** A tone 12 dB above VHI settles from code 31 to code 19 in 10.4 us at slow_cold and at fast_hot, and one 8 dB above in 8.6 and 10.7 us (`make agc-long` at revision e89849c, transistors with the drawn blocks extracted), and within 31 us in the logic testbench around the model, against a 100 us budget. The decay is one code for every window and blanking, 4.8 us a code: after a 20 dB drop at fast_hot the loop rose from code 7 to 23 in 82 us, and after the 20 dB rise that followed it came back to code 6 in 12 us. At slow_cold the 170 mV input of that sequence compresses the chain, so the loop rested at code 19, rose to 24 after the drop in 27 us and came back to 19 in 7 us. A 127 mV blocker for 10 us at fast_hot took the code from 27 to 25, and the loop rested there, 0.23 V peak, 95 us after the blocker ended (`make agc-long`).

**Detector.** Both polarities of OUTP - OUTN are compared with taps of one rppd string on each output, fed by one mirrored current from IB_DET, through matched NMOS followers and comparators, and each threshold sets a hit latch that CLR clears. The outputs reach VDDD levels through a level-down stage.

| Figure (detector testbench, schematic, 20 samples) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| VHI with a 10 MHz crest, mean (V) | 0.407 | 0.442 | 0.452 | 0.372 |
| VLO with a 10 MHz crest, mean (V) | 0.257 | 0.279 | 0.285 | 0.235 |
| Ratio VHI/VLO at 10 MHz, mean and sigma (dB) | 3.94, 0.11 | 3.93, 0.08 | 3.96, 0.10 | 3.95, 0.15 |
| Ratio on a slow ramp, mean and sigma (dB) | 4.11, 0.15 | 4.11, 0.14 | 4.12, 0.14 | 4.11, 0.17 |
| Level, highest and lowest from nominal, means (dB) | 0.36, -0.30 | 1.05, 0.44 | 1.25, 0.56 | -0.40, -1.13 |
| Comparator delay at 10 MHz (ns) | 11.7 | 12.0 | 13.7 | 12.3 |
| Load on each output pin (fF) | 81 | 81 | 83 | 81 |
| Supply current from VDD (uA) | 254 | 254 | 253 | 254 |

The figures come from `make agc-blocks` (`doc/runs/agc_blocks.md`). The level stays within 1.5 dB of nominal at 3 sigma at every corner, 1.47 dB at slow_hot being the closest. The ratio at 10 MHz stays within 0.5 dB of 4.08 dB at 3 sigma at tt, slow_cold and slow_hot, and reaches 3.50 dB at fast_hot, 0.08 dB outside, which is listed as open.

**Level shifters.** Each gain bit passes a cross-coupled sg13_hv latch on VDD, pulled down by hv NMOS from VDDD-level data and its complement, and 1 kohm of rppd to its gain pin. The delay is 0.5 to 2.9 ns over the corners and crossings, and no static current flows from either supply (level_up testbench, schematic).

The whole circuit, from the agc testbench of the clean-clone run at revision 6145c19 (transistors, five blocks extracted, detector and level shifters from their schematics): power-up in manual mode at code 31, then the loop enabled on a 1 MHz tone 1.5 codes above VHI.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Settled output peak (V) | 0.302 | 0.303 | 0.277 | 0.296 |
| Code once settled | 27 | 27 | 27 | 27 |
| Code changes once settled | 0 | 0 | 0 | 0 |
| Time to the first window without a change (us) | 6.72 | 6.72 | 6.72 | 6.72 |
| Detector supply current (uA) | 261 | 258 | 257 | 263 |
| VDDD current (uA) | 0.62 | 0.28 | 0.35 | 1.87 |
| Whole VDD current (mA) | 2.85 | 2.81 | 2.80 | 2.89 |

The logic itself runs in Icarus during these runs, so its own supply current is not simulated; the VDDD current covers the standard-cell inverters at the logic's pins and the level shifters. The logic takes 188 standard cells and 3,063 um2 after the stock OpenROAD flow, with no routing or design-rule violation and a worst slack of 0.257 ns at the slow corner (1.08 V, 125 C) and 0.108 ns at the fast corner (1.32 V, -40 C) with a 5% derate, both from hold (`bash flow/run.sh` in the same run).

![Output and gain code against time with the AGC loop closed, tt](plots/agc.png)

## Changes from the published circuit

The gain law and the offset loop follow "A binary-weighted 64-dB programmable gain amplifier with a DCOC and AB-class buffer" (Journal of Semiconductors, 2012), sections 2.2 and 2.3, which is a 1.8 V circuit in a 0.18 um process. The changes are these.

**Supply and device flavour.** Directly cascaded diode-loaded stages stack a load Vgs (with body effect, since the load's source is the output and its body is at VSS), an input Vgs and the room for a tail source and its switch. In sg13_lv at 1.2 V less 10 % and slow_cold, a diode load at 8 uA leaves its output at 0.51 V and the next input device leaves 0.10 V for its tail (`make headroom`, `doc/runs/headroom.md`), too little for a current source and a switch in series. On sg13_hv at 3.3 V the levels at slow_cold are those in the last table of the electrical characteristics: every tail node sits at 0.55 V or more.

**Number of stages.** The published circuit tunes 0 to 15 dB in one fine stage of four bits. With ideal units, one stage over 15 dB puts its code gains up to 0.17 dB off a straight line and its steps between 0.94 and 1.10 dB, while the drawn fine stage over 7 dB stays within 0.02 dB with steps of 1.02 to 1.06 dB (model, `make shape`, `doc/runs/shape.md`). With real units the output conductance adds to this, so the range is split into 16, 8 and 7 dB stages.

**Coarse stages.** The published circuit reaches 64 dB with two 0/32 dB stages on one bit and a 0/16 dB stage. This IP needs 31 dB, so it has one 0/16 dB and one 0/8 dB stage.

**k and beta.** The paper states neither figure. From its equations (4) to (6), a fine stage of 15 binary units with 1 dB steps at mid-range needs k = 40 lg e = 17.4 in the notation above (its own k, the fixed units, is 9.9), and a 0 dB minimum needs beta = 2.52 (8.0 dB).

| Stage | This IP, k | This IP, beta | Published, k | Published, beta |
|---|---|---|---|---|
| 16 dB coarse | 3.38 | 1.63 | not stated | not stated |
| 8 dB coarse | 14.9 | 1.94 | no such stage | |
| fine | 34.0 (half units, M = 14) | 2.19 | 17.4 (derived, M = 15) | 2.52 (derived) |

**Output buffer.** The published class AB buffer drives a resistive load. This IP drives 2 pF per side with a class A PMOS follower at about 300 uA per side. Each follower's drain goes to VSS through an NMOS diode held on by 40 uA, so that at 3.63 V the follower keeps its drain-source and gate-drain voltages under the kit's 3.0 V rating even when the output clips.

## Limitations

- The bias block and the offset loop are simulated from their schematics, and the wiring between the blocks from estimates, until a top-level layout joins the cells.
- Start-up: after the supply ramps, the input followers come within 10 % of their current later at code 0 than at code 31, because the loop's corner falls with the code (function testbench, `follower_start_code0_s` and `follower_start_code31_s` in the run folders of the characteristics table).
- Linearity: the gain rises before it compresses at code 31 (p1db testbench, linearity curve). The compression row is a stretch row.
- Ratings: at 3.63 V the gain-pin inverters see the full supply across their gates by design. With the output clipped, the stage outputs swing to VDD and the source and bleed switches of every gain stage see up to 3.67 V, while the output followers stay under 3.0 V (`make soa`, `doc/runs/soa.md`). The inverters and switches are 0.6 um long. A check at 2.5 V across the gate was not run.
- The 15-to-16 step spreads from 0.95 dB at slow_cold to 1.17 dB at fast_hot, gain16's high-state gain spreads by 0.040 dB (1 sigma) against the plan's 0.5 % node budget, and at 1.2 V of input common mode and slow_cold the smallest step under mismatch is 0.579 dB against the project's 0.6 dB aim. Every row of the specification is met. These items, with every other open one, are listed in `signoff/pending`.
- Gain law at signal level: at the output levels that the AGC holds, the low codes and code 16 compress, so the small-signal 1 dB steps fail there at every corner (the 15-to-16 step is negative at slow_cold). At the low codes the whole input swing reaches gain16's input pair in its low-gain state, and at code 16 gain16's whole output swing reaches gain8 in its low-gain state. The AGC loop still holds its window, because it reads the output level.
- The AGC's detector and level shifters are simulated from their schematics. The level shifter's latch node overshoots VDD by up to 0.20 V for under a nanosecond at each switch, so its cross-coupled PMOS briefly see about 3.8 V across the gate at 3.63 V. The blocker sequence stopped on its time step at slow_cold (`make agc-long`). Both are listed in `signoff/pending`.
