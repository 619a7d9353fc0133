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

All figures are from the schematic netlists (no layout is extracted yet) and come from `signoff run signoff/pga.toml` as `make check` runs it, at the corners tt (3.3 V, 27 C), slow_cold (ss, 2.97 V, -40 C), slow_hot (ss, 2.97 V, 85 C) and fast_hot (ff, 3.63 V, 85 C). Mismatch rows use 20 (gain) or 30 (offset) fixed-seed samples.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| Smallest gain step (dB) | 0.5 min | 0.976 | 0.947 | 0.973 | 0.970 | met |
| Largest gain step (dB) | 1.5 max | 1.113 | 1.087 | 1.037 | 1.235 | met |
| Code gain error (dB) | within 1 | -0.10 to 0.06 | -0.04 to 0.09 | -0.02 to 0.11 | -0.20 to 0.07 | met |
| Steps under mismatch, 3 sigma (dB) | 0.5 to 1.5 | 0.936 to 1.316 | | | | met |
| Gain error under mismatch, 3 sigma (dB) | within 1 | -0.20 to 0.32 | | | | met |
| Bandwidth at code 31 (MHz) | 60 min | 128.8 | 153.2 | 119.7 | 114.3 | met on the schematic; the fine stage is not drawn yet |
| Residual output offset, 3 sigma (mV) | within 20 | 9.0 | 13.3 | 9.3 | 6.4 | met |
| High-pass corner, worst code (kHz) | 200 max | 68.0 | 45.7 | 54.2 | 100.7 | met |
| Peaking above the 10 MHz gain (dB) | 1 max | 0.25 | 0.14 | 0.23 | 0.40 | met |
| Offset-loop phase margin (deg) | 45 min | 87.4 | 88.6 | 87.7 | 85.3 | met |
| Input-referred noise at 10 MHz (nV/rtHz) | 15 max | 9.11 | 7.87 | 10.64 | 10.20 | met |
| Supply current at code 31 (mA) | 4 max | 2.00 | | | | met (typical only) |
| Output 1 dB compression (V peak diff.) | 0.5 min, stretch | 1.04 | 0.83 | 1.10 | 1.22 | met |
| Whole-chain transient gain, code 31 over 0 (dB) | 30 to 32 | 31.19 | 31.66 | 31.27 | 31.11 | met |
| Model against transistors (dB) | 0.2 max | | | | | open, no model yet |

The code gain error of the gain row spans every code at each corner. The absolute gain at code 0 is -1.35 dB at tt (a design target of 0 dB, not a row).

Open items are listed in `signoff/pending`. Among them, the offset loop's power-up at code 0 is slow: the followers reach 90% of their current after 349 us at tt and 429 us at slow_cold (function testbench), against a 50 us aim, because the P trim starts off and the loop corner at code 0 is near 2 kHz. The gain expands by up to 3 dB before the output clips near 1 V peak differential (p1db testbench, tt).

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 2.97 to 3.63 V |
| INP, INN | input | differential input, common mode 0.6 to 1.2 V (0.9 V nominal), from 100 ohm differential |
| OUTP, OUTN | output | differential output, 2 pF per side |
| G4, G3, G2, G1, G0 | input | static gain code, 3.3 V CMOS levels; code = 16 G4 + 8 G3 + 4 G2 + 2 G1 + G0 dB above code 0 |
| IBIAS | input | 10 uA bias current into the pin (an NMOS diode to VSS) |

The leaf cells are xschem schematics in `xschem/`. The top level (`spice/pga.spice`) is a hand-written SPICE subcircuit that instantiates them with estimated wire loads, and the testbenches in `benches/` are plain ngspice decks that include it.

| Cell | Ports |
|---|---|
| pga (top) | VDD VSS INP INN OUTP OUTN G4 G3 G2 G1 G0 IBIAS |
| pga_bias | VDD VSS IBIAS IB_IN IB_DCOC IB_G16 IB_G8 IB_FINE IB_OUT |
| pga_input_buffer | VDD VSS INP INN OUTP OUTN GP GN IB |
| pga_dcoc | VDD VSS SENSEP SENSEN GP GN IB |
| pga_gain16, pga_gain8 | VDD VSS INP INN OUTP OUTN G IB |
| pga_fine | VDD VSS INP INN OUTP OUTN G2 G1 G0 IB |
| pga_output_buffer | VDD VSS INP INN OUTP OUTN IB |

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics into `build/xschem/`, then runs the typical-corner whole-chain testbenches and prints the gain of all 32 codes, the bandwidth, the noise and the supply current |
| `make check` | the test command: netlists, the unit tests of the measurement code, then `signoff run signoff/pga.toml` |
| `make blocks` | the block testbenches in `benches/blocks/` at the typical corner |

`.ci/run` installs what the project uses and runs `make check` in a clean clone.

The project needs these tools: ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest (from `requirements.txt`), and `signoff`, the sign-off command. `signoff run` holds every figure to the specification's limits at the typical, slow and fast corners, and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. That list holds every row not met yet and every part of the specification not built yet.

## Documents

- `doc/design_review.rst`: the review of the plan, its failing cases and the tests that cover them.
- `doc/design_notes.md`: design failures met, with cause and fix.
