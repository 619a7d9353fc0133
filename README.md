# Receive-baseband PGA on IHP SG13G2

This IP is the programmable gain amplifier of a direct-conversion receiver's baseband, built on the sg13_hv MOS devices of IHP SG13G2 at 3.3 V. It gives 0 to 31 dB of gain in 1 dB steps from five static gain pins, with at least 60 MHz of bandwidth, a DC-offset cancellation loop, and an output buffer for 2 pF per side.

A second top cell, pga_agc, closes a digital AGC loop around the same core: a level detector compares the output's peak against two thresholds, and synthesised logic on the kit's standard cells sets the gain code through five level shifters, so that the output's peak stays between 0.25 and 0.40 V differential.

The gain stages use the pseudo-exponential binary-weighted technique. Each stage is an NMOS differential pair with NMOS diode loads, and each gain bit moves unit devices, with their bias currents, between the input and load sides, so the stage gain follows beta (k + x)/(k - x). Three such stages (0/16 dB, 0/8 dB and 0 to 7 dB) split the range so that each keeps its shape error small.

```
 INP,INN -> [input buffer] -> [gain16] -> [gain8] -> [fine] -> [output buffer] -> OUTP,OUTN (2 pF each)
 100 ohm     PMOS SF            G4          G3       G2..G0       PMOS SF              |
 diff          ^  ^                                                                     |
               GP GN <--- filters <--- [dcoc: 5T OTA, rhigh-degenerated, C_I] <---------+
 IBIAS -> [bias] -> 10 uA to each block
```

```
 INP,INN -> [pga_core] ------------------------------+----------> OUTP,OUTN (2 pF each)
              ^ G4..G0 (VDD levels)                  |
        [pga_level_up x5]                  [pga_detector: |OUTP - OUTN| against
              ^ CODE4..CODE0 (VDDD levels)   VHI 0.40 V and VLO 0.25 V, hit latches]
              |                                      | HI, LO (VDDD levels)    ^ CLR
        [pga_agc_logic: SystemVerilog on sg13g2 standard cells, VDDD] <--------+
              ^ CLK, RST_N, AGC_EN, MAN4..MAN0
```

## Results

The figures come from `signoff run signoff/pga.toml` as `make check` runs it in a clean clone, at the corners tt (3.3 V, 27 C), slow_cold (ss, 2.97 V, -40 C), slow_hot (ss, 2.97 V, 85 C) and fast_hot (ff, 3.63 V, 85 C). Every row runs with the five drawn blocks (pga_fine, pga_input_buffer, pga_gain16, pga_gain8 and pga_output_buffer) simulated from their extracted layouts (Magic, capacitance only) and with pga_bias, pga_dcoc, pga_detector and pga_level_up from their schematics, with estimated wire loads between the blocks. The AGC rows run pga_agc with the logic in Icarus through d_cosim in the same ngspice run; the logic testbench and the flow run once. Mismatch rows use 20 (gain, at every corner) or 30 (offset) fixed-seed samples.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| Smallest gain step, small-signal AC at 1 MHz (dB) | 0.5 min | 0.978 | 0.951 | 0.972 | 0.964 | met |
| Largest gain step, small-signal AC at 1 MHz (dB) | 1.5 max | 1.062 | 1.073 | 1.143 | 1.167 | met |
| Code gain error, small-signal AC at 1 MHz (dB) | within 1 | -0.05 to 0.16 | 0.00 to 0.30 | -0.11 to 0.07 | -0.15 to 0.11 | met |
| Smallest step under mismatch, 3 sigma, small-signal AC at 1 MHz (dB) | 0.5 min | 0.964 | 0.853 | 0.921 | 0.950 | met |
| Largest step under mismatch, 3 sigma, small-signal AC at 1 MHz (dB) | 1.5 max | 1.190 | 1.181 | 1.240 | 1.299 | met |
| Gain error under mismatch, 3 sigma, small-signal AC at 1 MHz (dB) | within 1 | -0.10 to 0.33 | 0.00 to 0.48 | -0.18 to 0.21 | -0.20 to 0.27 | met |
| Bandwidth at code 31 (MHz) | 60 min | 79.1 | 101.7 | 78.2 | 64.7 | met |
| Residual output offset, 3 sigma (mV) | within 20 | -8.2 to 7.2 | -11.2 to 10.3 | -8.1 to 7.1 | -6.2 to 5.3 | met |
| High-pass corner, worst code (kHz) | 200 max | 100.2 | 69.1 | 73.1 | 144.5 | met |
| Peaking above the 10 MHz gain (dB) | 1 max | 0.34 | 0.21 | 0.37 | 0.52 | met |
| Offset-loop phase margin, codes 0, 15, 16, 31 (deg) | 45 min | 85.0 | 86.2 | 85.7 | 82.8 | met |
| Input-referred noise at 10 MHz (nV/rtHz) | 15 max | 8.85 | 7.61 | 10.38 | 9.92 | met |
| Supply current at code 31 (mA) | 4 max | 2.61 |  |  |  | met (typical only) |
| Output 1 dB compression (V peak diff.) | 0.5 min, stretch | 1.88 | 1.55 | 1.93 | 2.11 | met |
| Whole-chain transient gain, code 31 over 0 (dB) | 30 to 32 | 31.16 | 31.33 | 31.01 | 31.05 | met |
| Model against transistors, worst step error (dB) | 0.2 max | 0.002 | 0.004 | 0.012 | 0.009 | met |
| AGC: settled output peak, loop closed (V) | 0.2 to 0.5 | 0.302 | 0.303 | 0.277 | 0.296 | met |
| AGC: code changes once settled | 0 max | 0 | 0 | 0 | 0 | met |
| AGC logic testbench failures | 0 max | 0 |  |  |  | met (one run) |
| AGC logic outputs unknown after reset | 0 max | 0 |  |  |  | met (one run) |
| AGC logic violations after the flow | 0 max | 0 |  |  |  | met (one run) |
| AGC logic slack at slow / fast, 5% derate (ns) | 0 min | 0.257 / 0.108 |  |  |  | met (one run) |

`signoff/pga.toml` and each drawn block's own configuration end in SIGNOFF PASS (`make check` in a clean clone at revision 6145c19, about 20 minutes on 8 cores). Only SIGNOFF PASS is signed off. The agc testbench took 169 to 191 s of CPU time per corner, against 22 to 24 s for the function testbench (cpu_s in the same run).

The hp and stability testbenches apply +20 mV and -20 mV of input offset and report the worse, and the offset testbench applies both signs to every sample. The code gain error spans every code at each corner. The stability testbench breaks the loop at codes 0, 15, 16 and 31, and its loop gain at the lowest frequency is positive and real at each, so the operating points that the AC testbenches start from are the loop's right balance.

Other figures of the same run, from the testbenches' own prints:

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Gain at code 0, small-signal AC at 1 MHz (dB), aimed at 0 | +0.33 | +0.08 | -0.24 | +0.30 |
| Gain above small signal up to 0.5 V peak diff. out, 10 MHz, code 31 (dB) | 0.21 | 0.45 | 0.00 | 0.01 |
| HD3 at 0.5 V peak diff. out, 10 MHz, code 31 (dBc) | -40.1 | -34.1 | -46.1 | -45.8 |
| Followers within 10% of final current after power-up, code 0 / 31 (us) | 15.8 / 3.4 | 23.7 / 5.8 | 17.8 / 4.2 | 10.3 / 1.9 |

## Drawn blocks

Each drawn block has its own Magic script in `layout/`, on shared row and array procedures (`layout/rows.tcl`), and its own configuration of kind analog with one row on the block alone. Each passes the kit's KLayout DRC with no error and netgen's LVS, and ends in SIGNOFF PASS. The pictures are in `doc/`.

| Block | Script | Area (um2) | Own row | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|---|
| pga_fine | `layout/pga_fine.tcl` | 59,629 | Worst of the seven steps from 1 dB (dB) | 0.026 | 0.030 | 0.040 | 0.040 |
| pga_input_buffer | `layout/pga_input_buffer.tcl` | 4,908 | Bandwidth from 100 ohm, loaded by gain16 (MHz) | 504 | 525 | 436 | 484 |
| pga_gain16 | `layout/pga_gain16.tcl` | 59,299 | 16 dB step from 16 dB (dB) | 0.040 | 0.089 | 0.044 | 0.009 |
| pga_gain8 | `layout/pga_gain8.tcl` | 41,828 | 8 dB step from 8 dB (dB) | 0.042 | 0.057 | 0.007 | 0.111 |
| pga_output_buffer | `layout/pga_output_buffer.tcl` | 8,911 | Bandwidth into 2 pF, driven by the fine stage (MHz) | 163 | 186 | 151 | 139 |

The own-row figures come from the same run, each on the extracted block. Every mirror device's centroid lies within 0.375 um of its array's centre (`make layout`).

The bias block and the offset loop are not drawn yet, and the wire-load estimates between the blocks stay in `spice/pga.spice` until a top-level script places the cells.

Runs too long for CI are recorded in `doc/runs/`, each with the command and revision that made it: the crossings of the ranges (fast_cold, fast_hot at 2.97 V, slow_cold at 3.63 V and the passives skewed against the transistors), mismatch at every corner and over the input common-mode range, the kit's rating check at 3.63 V in start-up, settled and clipped windows, code-step settling, the 1 MHz tone, the offset OTA's rhigh in pieces, the model over temperature and supply, the lv headroom, the AGC blocks under mismatch, the settling after code steps from which the AGC's blanking is set, and longer AGC sequences on transistors.

Under mismatch at every corner (`make spread` at revision da37c88, drawn blocks extracted) every row is met, with the least margin on the smallest step at slow_cold (0.814 dB at 3 sigma against 0.5 dB) and the largest at fast_hot (1.301 dB against 1.5 dB). Over the input common-mode range the binding cases are 1.2 V at slow_cold, where the smallest step is 0.579 dB at 3 sigma, and 0.6 V at fast_hot, where the largest is 1.449 dB. With ss MOS and bcs passives at 1.2 V the smallest step is 0.544 dB. The stated input common-mode range is 0.6 to 1.2 V. The crossings meet every row, the lowest bandwidth being 67.5 MHz with fast MOS and wcs passives (`make crossings` at revision da37c88). At 3.63 V the kit's rating check finds no device past 3.0 V between gate, drain and source after start-up and with a 0.5 V tone, other than the gain-pin inverters (`make soa` at revision da37c88).

## Release

`signoff run --release` has not been run. `signoff/pending` holds the level shifter's overshoot above VDD (a rating item found in its block testbench) and three design aims of the project that three recorded attempts did not reach, each with its best figure: node_error_gain16 (gain16's high-state gain spread against the 0.5% node budget), step_15_16_tracking (the 15-to-16 step's spread over the corners) and input_cm_1v2 (the smallest step under mismatch at 1.2 V of input common mode, which meets the 0.5 dB row but not the 0.6 dB aim).

## Model

A Python model (`model/`) gives the gain at all 32 codes and the input-referred noise from the gain cell's equations. For each stage it reads, from operating points of the block loaded by its next stage, each unit group's input gm and gds and its load gm, gmb and gds, and it forms the gain of every state as the input gm over the load conductance, which is beta (k + x)/(k - x) corrected for output conductance. The chain adds the input and output followers' gains and the offset loop's transfer at 1 MHz, and the noise of each block is referred to the input through the gains ahead of it. The model testbench (`python3 -m model.bench`, a command testbench of `signoff/pga.toml`) simulates the blocks through signoff's header and netlist, so the extracted blocks are the ones modelled, runs the model, simulates the 32-code chain on transistors in the same run, and prints step_error_diff_db, the difference of the two worst step errors. At tt the model gives 8.853 nV/rtHz of input noise against 8.853 nV/rtHz from the chain's `.noise` (clean-clone run at revision 2380c1a).

`make model-sweep` runs the block simulations and the model over -40 to 85 C and 2.97, 3.3 and 3.63 V at tt and records the worst step and gain error of each point in `doc/runs/model_sweep.md`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 2.97 to 3.63 V |
| INP, INN | input | differential input, common mode 0.6 to 1.2 V (0.9 V nominal), from 100 ohm differential |
| OUTP, OUTN | output | differential output, 2 pF per side |
| G4, G3, G2, G1, G0 | input | static gain code, 3.3 V CMOS levels; code = 16 G4 + 8 G3 + 4 G2 + 2 G1 + G0 dB above code 0 |
| IBIAS | input | 10 uA bias current into the pin (an NMOS diode to VSS) |

pga_agc has the same analog pins and supplies, and takes the gain code from its logic:

| Pin | Direction | Function |
|---|---|---|
| VDDD | supply | logic supply, 1.08 to 1.32 V, on the same VSS |
| CLK | input | 20 MHz clock, VDDD levels |
| RST_N | input | asynchronous reset, low active; the code goes to 31 at once, and reset is released on the clock |
| AGC_EN | input | high: the AGC loop sets the code; low: the code follows MAN4 to MAN0 |
| MAN4 to MAN0 | input | code in manual mode, VDDD levels. MAN must change synchronously to CLK, every bit settled between the same two edges, because an asynchronous change of several bits can show an intermediate code for one clock cycle |
| CODE4 to CODE0 | output | the gain code on the gain pins, VDDD levels |

The leaf cells are xschem schematics in `xschem/`, and five of them are also drawn in Magic by `layout/CELL.tcl`. The top level (`spice/pga.spice`) is a hand-written SPICE subcircuit that instantiates them with estimated wire loads, and the testbenches in `benches/` are plain ngspice decks that include it. `spice/pga_agc.spice` wraps pga_core with the detector, the level shifters and the logic, which runs in Icarus behind ngspice's d_cosim (`rtl/pga_agc_cosim.sv` holds it behind one input and one output vector). Every digital net passes two of the kit's standard-cell inverters at transistor level between a bridge and a pin or an analog block.

| Cell | Ports |
|---|---|
| pga (top) | VDD VSS INP INN OUTP OUTN G4 G3 G2 G1 G0 IBIAS |
| pga_agc (AGC top) | VDD VDDD VSS INP INN OUTP OUTN IBIAS CLK RST_N AGC_EN MAN4 MAN3 MAN2 MAN1 MAN0 CODE4 CODE3 CODE2 CODE1 CODE0 |
| pga_core | the ports of pga, the offset loop's SENSEP SENSEN, and IB_DET |
| pga_bias | VDD VSS IBIAS IB_IN IB_DCOC IB_G16 IB_G8 IB_FINE IB_OUT IB_DET |
| pga_input_buffer | VDD VSS INP INN OUTP OUTN GP GN IB |
| pga_dcoc | VDD VSS SENSEP SENSEN GP GN G4 IB |
| pga_gain16, pga_gain8 | VDD VSS INP INN OUTP OUTN G IB |
| pga_fine | VDD VSS INP INN OUTP OUTN G2 G1 G0 IB |
| pga_output_buffer | VDD VSS INP INN OUTP OUTN IB |
| pga_detector | VDD VDDD VSS INP INN CLR HI LO IB |
| pga_level_up | VDD VDDD VSS A Y |
| pga_agc_logic (SystemVerilog) | clk rst_n agc_en man[4:0] hi lo clr code[4:0] |

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics into `build/xschem/`, draws and extracts the drawn blocks, runs the typical-corner whole-chain testbenches, prints the gain of all 32 codes, and draws the gain against frequency and the step error into `build/plots/` |
| `make check` | the test command: netlists, layout and extraction, the unit tests of the measurement code, then `signoff run` on `signoff/pga.toml` and on each drawn block's configuration, each with its CPU time |
| `make layout`, `make extracted` | each drawn block's GDS in `build/layout/` (the script's log lists each mirror device's centroid offset), and Magic's netlist with its parallel units merged and named after the schematic (`layout/parallel.py`) in `build/extracted/` |
| `make layout-png` | redraws `doc/CELL_layout.png` of each drawn block from its GDS |
| `make blocks` | the block testbenches in `benches/blocks/` at the typical corner, through `signoff sim` |
| `make spread`, `crossings`, `soa`, `steps`, `tone`, `rhigh`, `model-sweep`, `headroom` | the recorded runs outside CI, each written into `doc/runs/` (`JOBS=N` sets the cores) |
| `make shape` | the shape error of one pseudo-exponential stage from the model, into `doc/runs/shape.md` |
| `make schematics-compare` | netlists the leaf schematics as they were before they were redrawn and as they are, and records the sorted comparison in `doc/runs/schematics.md` |
| `make schematic-png` | redraws the gain-cell and offset-loop pictures in `doc/` from their schematics |
| `make rtl` | compiles the AGC logic and its d_cosim wrapper with Icarus into `build/rtl/` |
| `python3 -m agc.logic_bench` | the AGC logic's self-checking cocotb testbench around the loop model (`agc/`), with its reset test |
| `bash flow/run.sh` | the kit's stock OpenROAD flow on the AGC logic, then OpenSTA at the slow and fast corners with a 5% derate |
| `make agc-gains` | writes the model's gain of every code at the four corners into `agc/gains.json`, which the logic testbench reads |
| `make agc-blocks`, `agc-steps`, `agc-long` | the detector and level shifter testbenches, the settling after code steps, and longer AGC sequences on transistors, recorded in `doc/runs/` |
| `make datasheet` | redraws the datasheet's curves (`doc/plots/`) and its characteristics table from the folder that `make check` leaves |

`.ci/run` installs what the project uses, runs `make check` in a clean clone and prints the CPU time of the whole run. The run at revision 6145c19 took 99.8 CPU-minutes (97.4 user, 2.5 system): 96.1 for `signoff/pga.toml` and 3.6 for the five drawn blocks' configurations together, so a 2-core machine finishes it in about 55 minutes.

The project needs these tools: ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, pytest and cocotb (from `requirements.txt`), and `signoff`, the sign-off command. `signoff run` holds every figure to the specification's limits at the typical, slow and fast corners, and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. That list holds every row not met yet and every part of the specification not built yet.

## Documents

- `doc/datasheet.md`: the datasheet, with the electrical characteristics over the corners and under mismatch, the curves, and the changes from the published circuit.
- `doc/design_review.rst`: the review of the plan, its failing cases and the tests that cover them.
- `doc/design_notes.md`: design failures met, with cause and fix.
- `doc/runs/`: the recorded runs, generated by the make targets above.
