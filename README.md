# Receive-baseband PGA on IHP SG13G2

This IP is the programmable gain amplifier of a direct-conversion receiver's baseband, built on the sg13_hv MOS devices of IHP SG13G2 at 3.3 V. It gives 0 to 31 dB of gain in 1 dB steps from five static gain pins, with at least 60 MHz of bandwidth, a DC-offset cancellation loop, and an output buffer for 2 pF per side.

The gain stages use the pseudo-exponential binary-weighted technique. Each stage is an NMOS differential pair with NMOS diode loads, and each gain bit moves unit devices, with their bias currents, between the input and load sides, so the stage gain follows beta (k + x)/(k - x). Three such stages (0/16 dB, 0/8 dB and 0 to 7 dB) split the range so that each keeps its shape error small.

```
 INP,INN -> [input buffer] -> [gain16] -> [gain8] -> [fine] -> [output buffer] -> OUTP,OUTN (2 pF each)
 100 ohm     PMOS SF            G4          G3       G2..G0       PMOS SF              |
 diff          ^  ^                                                                     |
               GP GN <--- filters <--- [dcoc: 5T OTA, rhigh-degenerated, C_I] <---------+
 IBIAS -> [bias] -> 10 uA to each block
```

## Results

The figures come from `signoff run signoff/pga.toml` as `make check` runs it in a clean clone, at the corners tt (3.3 V, 27 C), slow_cold (ss, 2.97 V, -40 C), slow_hot (ss, 2.97 V, 85 C) and fast_hot (ff, 3.63 V, 85 C). The fine stage is simulated from its extracted layout (Magic, capacitance only) and every other cell from its schematic. Mismatch rows use 20 (gain) or 30 (offset) fixed-seed samples.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| Smallest gain step (dB) | 0.5 min | 0.978 | 0.888 | 0.906 | 0.963 | met |
| Largest gain step (dB) | 1.5 max | 1.061 | 1.072 | 1.142 | 1.114 | met |
| Code gain error (dB) | within 1 | -0.05 to 0.08 | 0.00 to 0.23 | -0.18 to 0.07 | -0.15 to 0.03 | met |
| Steps under mismatch, 3 sigma (dB) | 0.5 to 1.5 | 0.885 to 1.168 | | | | met |
| Gain error under mismatch, 3 sigma (dB) | within 1 | -0.15 to 0.31 | | | | met |
| Bandwidth at code 31 (MHz) | 60 min | 96.2 | 119.7 | 92.0 | 78.3 | met, fine stage extracted |
| Residual output offset, 3 sigma (mV) | within 20 | 8.9 | 12.2 | 8.9 | 6.5 | met |
| High-pass corner, worst code (kHz) | 200 max | 99.4 | 68.6 | 72.5 | 143.3 | met |
| Peaking above the 10 MHz gain (dB) | 1 max | 0.31 | 0.19 | 0.33 | 0.49 | met |
| Offset-loop phase margin (deg) | 45 min | 85.1 | 86.2 | 85.8 | 82.9 | met |
| Input-referred noise at 10 MHz (nV/rtHz) | 15 max | 9.01 | 7.75 | 10.56 | 10.09 | met |
| Supply current at code 31 (mA) | 4 max | 2.42 | | | | met (typical only) |
| Output 1 dB compression (V peak diff.) | 0.5 min, stretch | 1.89 | 1.56 | 1.97 | 2.12 | met |
| Whole-chain transient gain, code 31 over 0 (dB) | 30 to 32 | 31.08 | 31.27 | 30.93 | 30.97 | met |
| Fine stage alone, worst step error (dB) | 0.5 max | 0.026 | 0.030 | 0.040 | 0.041 | met, extracted (`signoff/pga_fine.toml`) |
| Model against transistors, worst step error (dB) | 0.2 max | 0.002 | 0.003 | 0.011 | 0.011 | met, model against the chain with the fine stage extracted |

Both configurations sign off: `signoff run signoff/pga.toml` and `signoff run signoff/pga_fine.toml` end in SIGNOFF PASS (`make check` in a clean clone at revision f9a5c43, 29.5 minutes on 8 cores). Only SIGNOFF PASS is signed off.

The hp and stability testbenches apply +20 mV and -20 mV of input offset and report the worse, and the offset testbench applies both signs to every sample. The code gain error spans every code at each corner.

Other figures of the same run, from the testbenches' own prints:

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Gain at code 0 (dB), aimed at 0 | +0.29 | +0.04 | -0.27 | +0.26 |
| Gain above small signal up to 0.5 V peak diff. out, 10 MHz, code 31 (dB) | 0.21 | 0.45 | 0.00 | 0.02 |
| HD3 at 0.5 V peak diff. out, 10 MHz, code 31 (dBc) | -40.0 | -34.1 | -47.0 | -46.1 |
| Followers within 10% of final current after power-up, code 0 / 31 (us) | 15.7 / 3.4 | 23.7 / 5.7 | 17.7 / 4.2 | 10.3 / 1.9 |

The drawn fine stage passes the kit's KLayout DRC with no error and netgen's LVS, and covers 54,686 um2 (`signoff run signoff/pga_fine.toml`). Runs too long for CI are recorded in `doc/runs/`: the crossings of the ranges (fast_cold, fast_hot at 2.97 V, slow_cold at 3.63 V and the passives skewed against the transistors), mismatch at every corner and the input common-mode range, the kit's rating check at 3.63 V, code-step settling, the 1 MHz tone and the offset OTA's rhigh in pieces. Each names the command and revision that made it.

Under mismatch at every corner (`make spread` at revision 0677ba3, fine stage extracted) every row is met, with the least margin on the smallest step at slow_cold: 0.716 dB at 3 sigma against 0.5 dB. At 1.2 V of input common mode and slow_cold that step is 0.496 dB at 3 sigma, which misses the row, so the stated input common-mode range ends at 1.1 V, where it is 0.572 dB. The 1.2 V case is listed in `signoff/pending`. The crossings were recorded before gain16's loads were lengthened (revision dd942ec) and have not been run again.

Open items are listed in `signoff/pending`. Among them, the 15-to-16 step spreads from 0.89 dB at slow_cold to 1.09 dB at fast_hot. The gain expands by up to 3 dB above 0.5 V peak differential before it compresses (p1db testbench).

## Release

`signoff run --release` has not been run. Every row of the specification is met, but `signoff/pending` still holds the project's own design aims that are not met and not shown out of reach by three recorded attempts, and they keep the IP from release: step_15_16_tracking (the 15-to-16 step spreads from 0.89 to 1.09 dB over the corners), node_error_gain16 (gain16's high-state gain spread against the 0.5% node budget), fine_off_load_rail (3.07 V from gate to drain on the fine stage's off load units at fast_hot).

## Model

A Python model (`model/`) gives the gain at all 32 codes and the input-referred noise from the gain cell's equations. For each stage it reads, from operating points of the block loaded by its next stage, each unit group's input gm and gds and its load gm, gmb and gds, and it forms the gain of every state as the input gm over the load conductance, which is beta (k + x)/(k - x) corrected for output conductance. The chain adds the input and output followers' gains and the offset loop's transfer at 1 MHz, and the noise of each block is referred to the input through the gains ahead of it. The model testbench (`python3 -m model.bench`, a command testbench of `signoff/pga.toml`) simulates the blocks through signoff's header and netlist, so the extracted fine stage is the one modelled, runs the model, simulates the 32-code chain on transistors in the same run, and prints step_error_diff_db, the difference of the two worst step errors. At tt the model gives 9.010 nV/rtHz of input noise against 9.009 nV/rtHz from the chain's `.noise` (clean-clone run at revision f9a5c43).

`make model-sweep` runs the block simulations and the model over -40 to 85 C and 2.97, 3.3 and 3.63 V at tt and records the worst step and gain error of each point in `doc/runs/model_sweep.md`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 2.97 to 3.63 V |
| INP, INN | input | differential input, common mode 0.6 to 1.1 V (0.9 V nominal), from 100 ohm differential |
| OUTP, OUTN | output | differential output, 2 pF per side |
| G4, G3, G2, G1, G0 | input | static gain code, 3.3 V CMOS levels; code = 16 G4 + 8 G3 + 4 G2 + 2 G1 + G0 dB above code 0 |
| IBIAS | input | 10 uA bias current into the pin (an NMOS diode to VSS) |

The leaf cells are xschem schematics in `xschem/`, and the fine stage is also drawn in Magic by `layout/pga_fine.tcl` (picture in `doc/pga_fine_layout.png`). The top level (`spice/pga.spice`) is a hand-written SPICE subcircuit that instantiates them with estimated wire loads, and the testbenches in `benches/` are plain ngspice decks that include it.

| Cell | Ports |
|---|---|
| pga (top) | VDD VSS INP INN OUTP OUTN G4 G3 G2 G1 G0 IBIAS |
| pga_bias | VDD VSS IBIAS IB_IN IB_DCOC IB_G16 IB_G8 IB_FINE IB_OUT |
| pga_input_buffer | VDD VSS INP INN OUTP OUTN GP GN IB |
| pga_dcoc | VDD VSS SENSEP SENSEN GP GN G4 IB |
| pga_gain16, pga_gain8 | VDD VSS INP INN OUTP OUTN G IB |
| pga_fine | VDD VSS INP INN OUTP OUTN G2 G1 G0 IB |
| pga_output_buffer | VDD VSS INP INN OUTP OUTN IB |

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics into `build/xschem/`, draws and extracts the fine stage, runs the typical-corner whole-chain testbenches, prints the gain of all 32 codes, and draws the gain against frequency and the step error into `build/plots/` |
| `make check` | the test command: netlists, layout and extraction, the unit tests of the measurement code, then `signoff run` on `signoff/pga.toml` and `signoff/pga_fine.toml` |
| `make layout`, `make extracted` | the fine stage's GDS in `build/layout/`, and Magic's netlist with its parallel units merged (`layout/parallel.py`) in `build/extracted/` |
| `make layout-png` | redraws `doc/pga_fine_layout.png` from the GDS |
| `make blocks` | the block testbenches in `benches/blocks/` at the typical corner |
| `make spread`, `crossings`, `soa`, `steps`, `tone`, `rhigh`, `model-sweep`, `headroom` | the recorded runs outside CI, each written into `doc/runs/` (`JOBS=N` sets the cores) |
| `make shape` | the shape error of one pseudo-exponential stage from the model, into `doc/runs/shape.md` |
| `make schematics-compare` | netlists the leaf schematics as they were before they were redrawn and as they are, and records the sorted comparison in `doc/runs/schematics.md` |
| `make schematic-png` | redraws the gain-cell and offset-loop pictures in `doc/` from their schematics |
| `make datasheet` | redraws the datasheet's curves (`doc/plots/`) and its characteristics table from the folder that `make check` leaves |

`.ci/run` installs what the project uses and runs `make check` in a clean clone.

The project needs these tools: ngspice 45, xschem, Magic, netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest (from `requirements.txt`), and `signoff`, the sign-off command. `signoff run` holds every figure to the specification's limits at the typical, slow and fast corners, and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. That list holds every row not met yet and every part of the specification not built yet.

## Documents

- `doc/datasheet.md`: the datasheet, with the electrical characteristics over the corners and under mismatch, the curves, and the changes from the published circuit.
- `doc/design_review.rst`: the review of the plan, its failing cases and the tests that cover them.
- `doc/design_notes.md`: design failures met, with cause and fix.
- `doc/runs/`: the recorded runs, generated by the make targets above.
