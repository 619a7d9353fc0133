# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic unless an entry says otherwise, and each names the deck that made it.

## Gain stages

- **Steps of 0.91 to 1.69 dB with the plan's unit counts.** The first cut used k0 : m of 5 : 8, 12 : 7 and 14 : 7 and the stage ranges came out 16.34, 7.78 and 6.87 dB (benches/blocks/gain_stages.sp, tt). The input units' output conductance and the loads' body effect move each stage's range away from the ideal ratio. We now set k0 per stage from the simulated range, and allow a fractional k0: the fixed input and load devices are k0 unit widths wide and their tail carries 2 k0 I_u. Whole units would have forced load units under the minimum width at the chosen current.
- **Code 31 lower than nominal.** The plan allowed either cascoded input units or ratios set from the simulated ranges. We chose the ratios, because a cascode spends the headroom that slow_cold lacks and adds a pole. The code-31 error then spreads from -0.25 to -0.05 dB over the four corners (benches/blocks/gain_stages.sp), within the 0.3 dB allowed for that correction.
- **Three-stage bandwidth of 97 MHz.** gain16's output pole sat at 140 MHz, loaded by oversized gain8 input units (gm/Id of 12) and by 20 um source switches. gain8 and fine inputs now run at a gm/Id of 10, the output switches are sized to their current, and gain16 uses fewer, larger units. The three stages reach 137 MHz at tt and 122 MHz at fast_hot.
- **Sources 3 to 5% and bleeds 1.5 to 3% high.** Their drains sit near 2 V while the IB diode sits at 0.7 V, and drain-voltage sensitivity did the rest, so gain16's high-state load current was 3 to 6% low. IB now ends in a two-diode stack whose upper diode biases cascodes on the PMOS reference feeder and on the bleeds.
- **The 15-to-16 step moves by about 0.15 dB over corners.** gain8's and fine's ranges move together with the corner (lowest at fast_hot), so their errors add on that step. It stays inside the limits. Cascoded input units would remove it if the margin is needed later.
- **gain16's high-state gain spreads 0.042 dB (1 sigma) over 20 samples.** That is about 1% of the load current, twice the node-error budget. The likely cause is the small PMOS reference feeder (320 um2 at 20 uA in gain16, 5 uA feeders in gain8 and fine). The gain mismatch rows still pass at tt (gain bench, 20 samples). About four times the feeder and PMOS diode area is the planned fix.
- **Fine-stage loads cut off under signal.** At code 31 the fine stage's loads carry two thirds of the input current, so at 10 MHz one side's loads ran out of current and the diode cut off: the chain's gain rose 3.4 dB by 0.62 V peak differential and HD3 reached -33 dBc at 0.31 V (p1db testbench, tt). The stage is now built of half units (input 1.2/1 um, load 0.5/2.6 um, 8 uA each), and the long loads run near 0.85 V of overdrive at tt and 0.73 V at slow_cold. The gain now stays within 0.45 dB of its small-signal value up to 0.5 V at every corner (p1db testbench, fine stage extracted). Inputs and loads no longer share one L: the long loads give the overdrive at a moderate current, and the short inputs keep gain8's output pole high.
- **Fine-stage tails drifted against its sources.** The tail drains move with the supply, and at L = 4 um the tail currents drifted 2 to 3% against the sources and bleeds over the corners, which moved the stage's range. Tails and bleeds are now one unit of 2/8 um at 2 uA, which cuts the drain sensitivity by three and needs a quarter of the devices per microamp.
- **The offset loop lifts the 1 MHz gain of codes 0 to 15.** With the offset OTA's Gm tripled while G4 is low, codes 0 to 15 gain 0.01 to 0.13 dB more at 1 MHz than at 10 MHz, so the 15-to-16 step fell to 0.84 dB at slow_cold (gain testbench, fine stage extracted). gain16's range does not yet track gain8's and fine's, and the step spreads from 0.84 to 1.16 dB over the corners. It is listed as open.
- **Code 0 sat 0.31 to 0.85 dB under 0 dB.** gain16's unit loads (2.6/0.6 um) were too strong, and code 0 read -0.39, -0.85, -0.79 and -0.31 dB at tt, slow_cold, slow_hot and fast_hot. Narrowing the loads at L = 0.6 um failed: at 2.1 um (fixed loads 3.94 um) code 0 went to +0.29, -0.41, +0.02 and +0.46 dB, because narrow fingers carry more current per micron at -40 C and so lose less conductance there (model testbench, fine stage extracted). A deck of one input unit and one load device at 26 uA each showed the same: the 2.6/0.6 um unit's beta is 0.52 dB lower at slow_cold than at tt, a 4.5/1.0 um unit's only 0.10 dB lower. The loads are now 2.8/0.7 um (fixed loads 5.26/0.7 um at first), beta rose from 3.9 to 4.5 dB, and code 0 reads +0.27, -0.04, -0.24 and +0.27 dB (gain testbench, fine stage extracted). The remaining spread of about 0.5 dB comes mostly from the fine stage, whose low-state gain falls 0.4 dB at slow_hot (model testbench).
- **The 15-to-16 step spread from 0.79 to 1.12 dB with the longer loads.** The new loads left the step 0.045 dB lower at every corner (0.97, 0.79, 0.95 and 1.12 dB at tt, slow_cold, slow_hot and fast_hot), so slow_cold lost margin. In the high state gain16's fixed loads alone carry the current that the tails set, and their conductance at that current moves with temperature by an amount that depends on their L. Lengthening them to 6.4/0.8 um raises gain16's range at -40 C against 85 C. The step now reads 0.98, 0.89, 0.91 and 1.09 dB, and the smallest step of any code is 0.888 dB at slow_cold against 0.836 dB before (gain testbench, fine stage extracted). A 5.6/0.73 um fixed load had moved it at slow_cold by 0.04 dB only. Code 0 now reads +0.29, +0.05, -0.27 and +0.26 dB. Because the rest of the steps at slow_cold are 1.01 to 1.07 dB, the largest code error there grew from 0.13 to 0.23 dB, and to 0.51 dB at 3 sigma over 20 samples.
- **The model averaged gain16's fixed group over both states.** With fixed loads unlike the units, the model's worst step error moved away from the transistors', and the worst difference in the model testbench grew from 0.059 dB (slow_hot) to 0.128 dB (tt), against the 0.2 dB limit. The model now keeps the fixed group's figures with every bit high and with every bit low and weights them by the share of switched units on the input side, and the difference is 0.002 to 0.011 dB at the four corners (model testbench, fine stage extracted).
- **The smallest step under mismatch missed at 1.2 V of input common mode.** After gain16's loads were lengthened, `make spread` (revision 0677ba3) gave 0.496 dB at 3 sigma at slow_cold and 1.2 V, and 0.688 dB without mismatch, against 0.888 dB at 0.9 V. gain16's tail node follows the input common mode while its output common mode is set by its loads, so at slow_cold its input devices keep about 1.63 - 1.19 = 0.44 V from drain to source instead of 0.74 V (levels from the model's block simulations at 0.9 V, shifted by 0.3 V), and their output conductance takes range off the high state. We did not redesign for it here: the stated input common-mode range now ends at 1.1 V, where the step is 0.572 dB at 3 sigma, and the 1.2 V case is listed as input_cm_1v2.
- **Four times the area in the PMOS references and feeders narrowed the step spread too little.** Each stage's PB diode and its NMOS feeder (with its cascode) were given four times their units and current (feeders of 80, 20 and 24 uA), at unchanged current density. gain16's high-state gain spread fell from 0.042 to 0.034 dB (1 sigma, block testbench, 20 samples at slow_cold, schematics), and reads 0.040 dB with the drawn blocks extracted (`make spread`, revision da37c88), still over the 0.0215 dB that a 0.5% node error allows, and at slow_cold with 1.2 V of input common mode the smallest step under mismatch stayed at 0.492 dB against 0.496 dB before (gain testbench, 20 samples). The spread of the 15-to-16 step is the sum of six stage states, each near 0.03 dB, so the references were not its main part.
- **gain16's fixed loads narrowed to 6.16 um.** A narrower fixed load lowers gain16's high-state gain less than its low-state gain, so its range rises. From 6.4 to 6.16 um it rose by about 0.07 dB at every corner: the 15-to-16 step now reads 1.056, 0.951, 0.981 and 1.167 dB at tt, slow_cold, slow_hot and fast_hot, and code 0 +0.33, +0.08, -0.24 and +0.30 dB (gain testbench, every drawn block extracted). At 1.2 V of input common mode and slow_cold the smallest step under mismatch is 0.579 dB at 3 sigma, which meets the 0.5 dB row. At 0.6 V and fast_hot the largest step under mismatch is 1.449 dB against 1.5 dB, so the range cannot be lifted further to reach the 0.6 dB aim at 1.2 V (gain testbench, 20 samples each).
- **gain16's inputs at L = 0.8 um did not narrow the step's spread.** With the input units at 17.34/0.8 um (the same W/L), the higher intrinsic gain lifted gain16's range by about 0.19 dB, but the 15-to-16 step still spread over 0.22 dB (1.134 to 1.358 dB over the four corners), it still fell by 0.2 dB from 0.9 to 1.2 V of input common mode, the largest step at 0.6 V and fast_hot reached 1.474 dB before mismatch, and the fast_hot bandwidth fell from 65.1 to 62.2 MHz (gain and bandwidth testbenches, every drawn block extracted). The change was not kept.

## Offset loop and bias

- **GN's branch closed a loop of its own.** With GN taken from the OTA's diode node through a low-pass like GP's, the GN branch alone had a flat loop gain near 0.5 at code 31, the code-31 corner was 377 kHz at tt and 511 kHz at fast_hot, and the 1 MHz gain lay 1.0 to 1.3 dB under the 10 MHz gain (exploratory decks with a linear stand-in for the chain). A slower GN low-pass (30 kHz) brought the corner under 200 kHz, but the whole chain then settled from power-up with a slow doublet tail: 12 mV of output offset was still left after 60 us at tt (offset bench). GN is now taken from a replica of the OTA's mirror diode at its balanced current density, through its own filter. The GN branch carries no loop signal, the P trim alone integrates the correction, and the residual offset is 0.25 mV after 100 us at tt (offset bench, nominal).
- **Peaking of 1.17 dB.** The GP low-pass (100 kohm) and the mirror pole near 1 MHz added phase lag near the crossover. GP's resistor went to 10 kohm and the mirror to 7/18 um in place of 10/25 um, which brought the peaking to 0.26 dB at tt. The GP pole is near 8 MHz now (see the entry on R5).
- **Start-up of 61 us at slow_cold.** The GN capacitor was too large at 10 pF and went to 5 pF. GN's filter has since become 26 kohm and 40 pF (see the entry on the OTA current through GN).
- **Correction failed near -30 mV at slow_cold.** With an output common mode of 2.8 V at that corner, the OTA output fell into the triode region of the pair device. The real output common mode there is 2.44 V, where the correction reaches -100 mV. A chain whose slow_cold output common mode rises above about 2.7 V would fail again.
- **OTA Gm of 1.3 uS, not 1.7 uS.** The pair's body effect (source near 1.7 V, body at VSS) scales the degeneration by about 1.25. The corner and margins still meet their targets, so the size was kept.
- **Trim devices as exact copies would be 8800 um2 and 20 pF per gate.** The trim devices were first scaled to 138/5 um (690 um2). Once C_I was returned to GN, their gate capacitance, which still returns to VDD, set part of the start error, so they are now 25.7/1.1 um in four fingers (28 um2, 90 fF). They carry 76 uA at the natural level, within 1 uA of the 138/5 um device (benches/blocks/offset_loop.sp, tt). Their current ratio against the mirror moves a little over corners, which does no harm because GP is set by the loop and GN follows its replica.
- **OTA offset of 2.8 mV (1 sigma) against a 2 mV aim** (30 samples of the OTA alone, tt). Mirror and rhigh mismatch are multiplied by I/Gm, about 0.77 V. A larger mirror lowers its pole and costs 1 MHz flatness, so the size was kept while the offset row has margin.
- **Slow settling from power-up at code 31.** With C_I returned to VDD, the OTA slewed C_I at its 2 uA tail current (0.1 V/us), so GP took about 30 us to reach its level and the output offset settled after about 60 us at tt. Since C_I returns to GN, the followers settle within 6 us at code 31 and the output offset within about 20 us at slow_cold (function testbench). The offset testbench still runs for 100 us and prints the drift over its last 10 us (offset_drift_v).
- **Power-up at code 0 took about 430 us at slow_cold.** C_I and the GP capacitor were returned to VDD, so at power-up GP sat at VDD and the P trim was off until the OTA had pulled GP down by the trim's overdrive. At code 0 the chain gain is near 1, so the OTA saw only about 36 mV and moved GP at under 2 mV/us, and the code-0 loop corner was near 2 kHz. We made two changes. C_I and C2 now return to GN, while C_GN stays on VDD, so INT and GP start at GN's level, GN falls to the natural level through its replica, and both trims start balanced. While G4 is low the OTA's tail is three times larger and its degeneration a third, so the loop integrates the real offset about three times faster (code-0 corner 5.0 to 11.5 kHz, hp testbench). No timer, switch or logic acts at power-up, so the start-up is the same at any ramp rate. The function testbench now powers up once at code 0 and once at code 31, and times both followers from the end of the supply ramp until they stay within 10% of their final current. The table gives the schematic figures for a 2 us ramp and +20 mV of input offset (function testbench, the crossings from benches/recorded.toml).

  | Corner | Start at code 0 (us) | Start at code 31 (us) | GP - GN 1 us after the ramp, code 0 (mV) | GP - GN, code 31 (mV) |
  |---|---|---|---|---|
  | tt | 17.6 | 3.4 | -64.9 | 21.7 |
  | slow_cold | 25.7 | 5.7 | -54.1 | -6.5 |
  | slow_hot | 17.3 | 4.2 | -64.1 | 6.0 |
  | fast_hot | 11.4 | 1.9 | -71.2 | 64.0 |
  | fast_cold | 16.5 | 2.5 | -65.7 | 40.8 |
  | slow_cold with bcs passives | 17.5 | 2.9 | -74.0 | 11.2 |
  | slow_cold, 200 us ramp | 20.3 | 0.0 | -36.9 | 79.9 |

  At slow_cold with -20 mV of input offset the starts are 6.0 and 5.2 us. The slowest corner of the function testbench, slow_cold with the 200 us ramp, takes 234 s of CPU.
- **The OTA current through GN reached the loop at an input offset.** With C_I on GN, the OTA's output current flows through C_I into GN and lands on both trim gates. That is common mode only while both trims have the same gain, and an offset correction turns one of them down (their gains differ by about 15% at 20 mV), so part of the current becomes a differential signal and adds a doublet near the crossover. With the GN filter first planned for the change (about 200 kohm and 5 pF) the peaking reached 1.1 to 1.3 dB at +20 mV (a linear stand-in for the chain). GN is now low-impedance up to about 1 MHz: C_GN is 40 pF (eight 57.7 um cap_cmim), twice the 20 pF of C_I and C2, R_GN is one 26 kohm rhigh, and the replica is 24 copies of the mirror diode on a 24-unit sink (25 uA), which slews C_GN by 1.2 V in about 2 us. The hp and stability testbenches now run at +20 mV and at -20 mV and report the worse of the two. On the schematic the corner is 84.5, 55.8, 65.6 and 126.1 kHz (tt, slow_cold, slow_hot, fast_hot, each at -20 mV and code 31), the peaking 0.26, 0.15, 0.25 and 0.42 dB, and the phase margin 85.7, 86.8, 86.2 and 83.7 deg (at +20 mV, code 31).
- **A third of the degeneration gave only 2.8 times the Gm.** With the tail three times larger and 533 of the 800 um of each rhigh bypassed, the fast mode gave 3.60 uS against 1.30 uS, because the pair's own 1/gm and the body-effect scaling do not follow the rhigh. The bypassed piece is now 560 um (389 kohm), which gives 3.93 uS, 3.03 times (benches/blocks/offset_loop.sp, tt). The bypass switches are 1.4 kohm. The range over which Gm stays within 90% is 1.21 V differential with G4 low and 1.80 V with G4 high.
- **GP - GN starts 54 to 74 mV low at code 0.** During the supply ramp the pair and its tail conduct before the PMOS mirror has the headroom to source their current, so the OTA sinks charge from INT, and with G4 low the tail is three times larger. The error adds to the correction that a positive offset needs, so at slow_cold the code-0 loop has to move GP - GN by about 120 mV and the P follower takes 26 us. We left it, because the followers meet the 50 us aim at every corner, and a 200 us ramp leaves only 37 mV.
- **R5's noise came through once the trims were small.** With 90 fF of trim gate, 10 kohm and 1 pF put the GP pole near 14 MHz, and R5's thermal noise reached the P trim almost unfiltered at 10 MHz: 9.41 nV/rtHz at the input at tt against 9.11 before (noise testbench), with R5 the largest single source after the followers. C2 is now one 57.7 um cap_cmim (5 pF) and R5 a 2/7 um rhigh (5 kohm), and C_I is three units (15 pF), so C_I and C2 still make 20 pF. The noise is 9.10, 7.87, 10.64 and 10.17 nV/rtHz at tt, slow_cold, slow_hot and fast_hot. The loop uses twelve 57.7 um cap_cmim in all, about 40000 um2.
- **Codes 0 to 15 gain up to 0.13 dB more at 1 MHz.** With G4 low the loop gain at 1 MHz is three times higher, and the GP filter and the OTA mirror add about 30 deg of lag beyond the integrator's 90 deg, so the loop lifts the closed-loop gain a little: loop gain 0.022 at -120 deg at code 15 (stability deck at code 15, slow_cold). Against the previous design the gain at code 15 is 0.075 to 0.133 dB higher and codes 16 to 31 move by under 0.01 dB, so the 15-to-16 step falls from 0.947 to 0.876 dB at slow_cold and from 1.235 to 1.110 dB at fast_hot (gain testbench). The gain rows are still met.
- **The function testbench read a start time of 0 us.** It saved the followers' device currents ahead of a `reset`, which drops device probes, so wrdata wrote one value at every time point. The probes are now saved after each reset.
- **The code-0 final current was read too early.** With the code change 100 us after the ramp, the code-0 loop (time constant near 40 us at slow_cold) had not settled, the reference current was 2.6 uA off, and the P follower read 20 us instead of 26 us at slow_cold. The code-0 part now runs for 200 us, and the post-processing refuses a follower that drifts by more than 2% over the 10 us before the code change.

## Output buffer

- **A 150 um follower gives 2.4 mS, not 3 mS.** At L = 0.4 um and 300 uA it runs at a Vsg of 0.79 V at tt. The follower is 300 um wide and gives 3.25 mS at tt and 2.88 mS at slow_hot, where the bandwidth is still 252 MHz (benches/blocks/output_buffer.sp).
- **Peaking with L = 0.6 um.** A 450/0.6 um follower, meant to keep the gate within 2.5 V, raised Cgs from the 1 kohm source and peaked 0.16 to 0.56 dB. The follower stays at L = 0.4 um. Its gate-drain voltage reaches 2.33 V DC at fast_cold and about 2.5 to 2.6 V at the peaks of a 0.25 V signal per side at the fast corners.
- **Peaking grows with the source impedance.** At slow_cold a 2 kohm source gives 0.74 dB and 3 kohm gives 1.5 dB. The fine stage's output impedance must stay near 1 kohm.

- **The followers went over the kit's 3.0 V at 3.63 V.** With a 0.5 V peak differential tone at fast_cold the output reached 3.11 V and 3.13 V while each follower's drain sat at VSS (rating testbench, settled window). Each follower now has an NMOS diode (20/1 um) in its drain. A review of that change showed the next case: when the output clips at VDD the follower cuts off, the diode node decays towards VSS, and the follower would see 3.3 to 3.4 V again. A 40 uA PMOS source from the buffer's own PB mirror now holds each diode on, so the drain stays at 0.73 V or more at every corner, and 1.10 to 1.26 V at the follower's 340 uA (a deck of the diode alone). The drain diode lowers the follower's gate-to-drain voltage too, from about 2.4 V to 1.3 V. It costs 80 uA of supply.

## Whole chain

- **Gain expansion before compression.** At code 31 and 10 MHz the gain rises about 3 dB above its small-signal value between 0.3 and 0.9 V peak differential output before the output clips near 1 V (p1db bench, tt). The diode loads of the high-gain states carry less current than the input units, so a large swing starves the loads on one side and their impedance rises. The 1 dB compression row is a stretch row, and the expansion is listed for the linearity work.
- **Stability read -180 deg on a correctly wired loop.** The integrator's own pole, set by the OTA's output resistance, lies near 10 Hz, so the loop gain at the first point of a sweep from 10 Hz was no longer real. The stability sweep now starts at 1 mHz with the loop broken by a 1e9 H inductor and fed through a 1e3 F capacitor.

## Kit checks

- The kit's rhigh gives thermal noise in .noise: one 79 kohm piece of the GN filter (1 x 56 um) reads 37 nV/rtHz at 1 kHz, as 4kTR expects. Its capacitance is simulated and rolls that piece off by 3 dB near 500 MHz into an open load (a deck of the resistor alone at tt).
- **Ratings at 3.63 V.** The rating testbench at fast_cold and fast_hot (`make soa`, revision da37c88, schematics) finds no device past 3.0 V between gate, drain and source in the start-up and settled windows at codes 31 and 0, other than the gain-pin inverters, which swing rail to rail by design (22 devices at code 31, 32 at code 0). The fine stage's rail sits at 1.146 to 1.159 V once settled and at 0.857 V or more after the supply ramp, so its off load units keep at most 2.48 V from gate to drain. At revision d04ab01 the same testbench put that rail near 0.56 V in the start-up window at fast_hot, where the rail source and the off load units reached 3.07 V. With the feeders at four times their current, PB and the rail now come up within the ramp. With the output clipped by a 200 mV tone at 1 MHz and code 31, the stage outputs swing to VDD and the source and bleed switches of every gain stage see up to 3.67 V (20 devices), while the output followers stay under 3.0 V. Those switches are 0.6 um long, like the inverters. A check at 2.5 V across the gate was not run, because the kit's check is set at 3.0 V in the model cards.

## Fine-stage layout

- **Bandwidth halved on the first extraction.** The chain fell from 128.8 MHz on the schematic to 60.7 MHz at tt with the fine stage extracted. The mirror units were interleaved over seven rows, so each source drain net (PDG2P and the others) ran along every row and reached 255 to 315 fF, and at high codes those nets hang on the outputs through the closed source switches. The mirrors are now drawn as column-strapped unit arrays, which leaves 36 to 83 fF on each source drain net. Routing the output tracks first in each channel, one free track apart, took the outputs from 86 to 72 fF. The chain now reaches 98.4 MHz at tt (bandwidth testbench, fine stage extracted, 115.8 MHz on the schematic).
- **LVS found 143 nets against 49.** Tcl divided integers, so with `l = 1` the expression `$l / 2` gave 0 and the stubs of the 1 um cascodes missed their contacts. Every division in the script is now in floating point.
- **Dummies with a gate on a bias line stay in LVS.** Such a dummy counts as an extra device. Every terminal of a dummy is now on a supply.
- **Procedure names broke the kit's generator.** Script procedures named `split` or `units` replaced commands that the generator calls (`units internal`). They were renamed.
- **NW.e1, M1.d, M2.c1, M2.d, M2.b, M4.c1 and M4.d.** The n-well stopped 0.5 um past the ends of the well ties (0.62 um needed, now 0.8 um). The generator's contact metal is under the Metal1 area rule on units narrower than 1 um, so extra Metal1 is drawn on each source and drain. The tie vias had Metal2 on one side only. The dummy tie bars left notches against the 0.29 um gate pads, and the supply straps stopped short of the top tie's via.

- **The mirror arrays were not common-centroid.** Each device filled whole columns from the bottom, a column count left odd went to the middle, and the reference diode MBD sat four columns right of centre in the lower rows while two bit tails sat left of it. The arrays are now built by the shared procedure `centred`: the left half holds half of every device's units, column by column, and the right half is the left turned by 180 degrees, so a linear gradient cancels for every device. A unit left over from an odd count goes in a centre column about its middle row, the references and feeder are the innermost group, and tie rows sit every six rows counted from the middle so that the rows lie symmetric too. A column may now hold up to three drain nets, one strap each. The script prints every device's centroid offset: all are 0.000 um except MBD (5 units, dy -0.375 um), whose odd unit sits in the centre column (`make layout`).
- **Fingers wider than finger_max.** `fingered` divided integer widths in integer arithmetic, so 16 um over 5 um gave three fingers of 5.33 um. The division is now in floating point.

## Buffer layout

Both buffers are drawn with the row procedures of the fine stage, one PMOS row of followers, one PMOS row of sources and one NMOS row for the reference. Each follower sits in n-wells on its own source (OUTP or OUTN), each well with its own tie under the row, and units of one side that stand next to each other share a well. Wells on different nets are 2.0 um apart (NW.b1 asks for 1.8 um), which leaves 5.2 um between their units. The sources of both sides and their diode share one row in common centroid, with the dummies at the ends on VDD.

| Row | Input buffer | Output buffer |
|---|---|---|
| Followers | XM8, XM9: 6 fingers of 10/0.5 um per side in 7 wells, ordered P NN PP NN PP NN P | XMS1, XMS2: 20 fingers of 15/0.4 um per side in 11 wells of 4 fingers, 2 at either end |
| Sources | XM4, XM5: 13 units of 4/2 um; trims XM6, XM7: 4 fingers of 6.43/1.1 um; diode XM3 | XMP2, XMP3: 30 units of 5/1 um; diode XMP1: 2 units |
| Reference | XM1, XM2: 10 units of 1/4 um each | XMN1: 1 unit, XMN2: 2 units of 4/2 um |
| Area (CELL.area_um2) | 4908 um2 | 6332 um2 |

Both pass the kit's DRC with no error and match their schematics in LVS (`signoff run signoff/pga_input_buffer.toml` and `signoff run signoff/pga_output_buffer.toml`).

The input buffer's bandwidth is taken from the 100 ohm differential source to the buffer's outputs, with gain16 and gain8 high and the trim gates settled. The output buffer's is taken from the fine stage's input at code 7 to the outputs, with 2 pF per side, so that the fine stage's output impedance sees the followers' gate nets as in the chain. The fine stage is its extracted layout there.

| Corner | Input buffer, schematic | Input buffer, extracted | Output buffer, schematic | Output buffer, extracted |
|---|---|---|---|---|
| tt | 669.4 MHz | 504.1 MHz | 163.8 MHz | 153.5 MHz |
| slow_cold | 696.9 MHz | 525.2 MHz | 189.3 MHz | 177.0 MHz |
| slow_hot | 583.2 MHz | 436.5 MHz | 155.1 MHz | 145.5 MHz |
| fast_hot | 644.5 MHz | 484.9 MHz | 136.3 MHz | 128.1 MHz |

The schematic figures come from `signoff sim signoff/CELL.toml BENCH --corner CORNER --schematic`, the extracted ones from the `signoff run` above. Peaking stays under 0.001 dB at every corner. The output buffer alone, from its own inputs, reaches 228.5 MHz on the schematic and 210.5 MHz extracted at tt.

With both buffers extracted the whole chain keeps its rows at tt:

| Figure at tt | Buffers on the schematic | Buffers extracted |
|---|---|---|
| Bandwidth at code 31 | 95.8 MHz | 90.2 MHz |
| Input noise at 10 MHz | 9.01 nV/rtHz | 8.88 nV/rtHz |
| Nominal offset (offset_v) | -0.204 mV | -0.204 mV |
| Model against the chain (step_error_diff_db) | 0.0020 dB | 0.0021 dB |

These come from `signoff sim signoff/pga.toml bandwidth noise gain --corner tt -j 2`, `signoff sim signoff/pga.toml offset --corner tt --samples 0 -j 2` and `signoff sim signoff/pga.toml model --corner tt`, with the fine stage extracted in both columns and the buffers' layout keys left out of or added to the configuration.

- **The input buffer lost a quarter of its bandwidth to its output wiring.** Extraction puts 84 to 86 fF of wiring on each output, most of it to VDD (32 fF) and VSS (24 fF), and the bandwidth falls from 669 to 504 MHz at tt. With the wiring capacitors taken out of the extracted netlist the bench gives 695 MHz, and the gate nets alone cost under 2%. The margin over 60 MHz stays above seven times, so the row was left as drawn.
- **The output buffer's gate nets cost the chain 4.8 MHz.** With only the output buffer extracted the chain reaches 91.0 MHz against 95.8 MHz (bandwidth testbench, tt). The 15.5 fF between the INP and INN gate tracks, which the fine stage sees twice in differential mode, accounts for 1.6 MHz. The rest was not split further. The input buffer extracted alone costs 1.0 MHz.
- **INP carries more wiring than INN in the output buffer.** The dummies at both ends of the follower row are in OUTP wells, so their gate track on OUTP runs next to the INP track: INP has 59.6 fF and INN 45.8 fF, of which 35.9 and 20.2 fF go to their own outputs. The follower bootstraps that part, and taking it out of the netlist lowers the chain's bandwidth by 0.6 MHz, so the imbalance was left.
- **A dummy in a follower's well cannot sit on a supply.** On VDD its source and drain would conduct into the well at OUTP, and on VSS its junctions would load the output. Every terminal of such a dummy is on the well's net, and LVS drops it as a shorted device.
- **The fine stage's fault patch stopped applying.** The first change to the row procedure rewrote the line that sets a dummy's terminals, which is the context of the fine stage's planted fault, and `signoff run signoff/pga_fine.toml` failed with a rejected hunk. That line is kept as it was, and the dummies of a well on another net are set after the loop. The fine stage's extracted netlist is identical to the one before the change, and its configuration passes with the fault found.
- **The input noise reads 1.5% lower with the input buffer extracted.** The chain gives 8.88 nV/rtHz against 9.01 (noise testbench, tt). The same drop appears on the schematic when each follower is written as six single-finger devices in place of one device with ng = 6 (8.89 nV/rtHz), so it comes from the kit model's finger dependence and not from the layout.

## Gain16 layout

gain16 is drawn with the fine stage's procedures. Its input units (13/0.6 um) and load units (2.8/0.7 um) are one finger each, and the fixed devices are two fingers each (12.19/0.6 um inputs, 3.2/0.8 um loads), so every input and load row holds one side's five devices in common centroid between two dummies. The mirror family sits in two centred arrays. The PMOS array holds MSGP and MSGN with MPD innermost, and the NMOS array holds MTG, MTF, MBGP and MBGN with MBD and MFD innermost. Every centroid lies within 0.01 um of its array's centre, the largest offset being MTF's, whose odd unit sits in the centre column. DRC is clean, LVS matches 35 devices and 8 ports, and the cell covers 49900 um2 (`signoff run signoff/pga_gain16.toml`, SIGNOFF PASS).

The PMOS array's units are drawn 2/4 um, each two of the schematic's 1/4 um mirror units, so MSGP and MSGN are 78 drawn units and MPD 80. The ratios and the area are the schematic's, and LVS compares the merged widths. The rail source MRS stays one 1/4 um unit in the switch row.

The step error below comes from benches/gain16.sp, which drives the stage through the input buffer from 100 ohm at 0.9 V of input common mode and loads it with gain8 (G3 low) and the fine stage. The schematic column is from `signoff sim signoff/pga_gain16.toml gain16 --corner tt,slow_cold,slow_hot,fast_hot --schematic`, and the extracted column from `signoff run signoff/pga_gain16.toml`. One run takes 2 to 3 s of CPU.

| Corner | Step error, schematic (dB) | Step error, extracted (dB) |
|---|---|---|
| tt | 0.037 | 0.033 |
| slow_cold | 0.022 | 0.026 |
| slow_hot | 0.123 | 0.120 |
| fast_hot | 0.072 | 0.069 |

At tt the stage reads -3.91 dB with G low and +12.06 dB with G high, extracted.

The whole chain at tt, with the fine stage extracted in both columns. Bandwidth and noise come from `signoff sim signoff/pga.toml bandwidth noise gain --corner tt -j 2`, the offset from `signoff sim signoff/pga.toml offset --corner tt --samples 0 -j 2` and the model's agreement from `signoff sim signoff/pga.toml model --corner tt`. The first column is revision 8419e3f, with gain16 simulated from its schematic.

| Figure | gain16 schematic | gain16 extracted |
|---|---|---|
| Bandwidth, code 31 | 95.8 MHz | 80.6 MHz |
| Input noise at 10 MHz | 9.01 nV/rtHz | 9.00 nV/rtHz |
| Offset, nominal (+20 mV and -20 mV input) | +0.188 and -0.204 mV | +0.188 and -0.204 mV |
| Model agreement, worst step | 0.0020 dB | 0.0021 dB |

The bandwidth at the other corners is 119.6, 92.0 and 77.5 MHz with gain16's schematic and 105.7, 81.1 and 65.0 MHz with its layout (slow_cold, slow_hot, fast_hot, `signoff sim signoff/pga.toml bandwidth --corner slow_cold,slow_hot,fast_hot`, the first three from the configuration at 8419e3f). The model testbench reads the extracted netlist without change.

- **Bandwidth fell from 95.8 to 78.6 MHz at tt on the first extraction**, and from 77.5 to 63.4 MHz at fast_hot against the 60 MHz limit (bandwidth testbench, both stages extracted). With the PMOS array drawn in 1/4 um units, the source drain nets PDGP and PDGN carried 168 and 156 fF of wiring (182 and 162 fF with 16 rows instead of 32), and at code 31 they hang on the outputs through the closed source switches. Taking those capacitors out of the extracted netlist gave 93.5 MHz, and taking out the 64 and 59 fF on OUTP and OUTN gave 84.0 MHz. The wiring follows the source width, not the arrangement: each drain strap runs 0.34 um from the next column's VDD strap, and the contact strips of each unit face the neighbouring unit's source. We drew the PMOS units 2/4 um, which leaves 146 and 135 fF and gives 80.6 MHz at tt and 65.0 MHz at fast_hot. Units of 4/4 um left 142 and 137 fF, so we went no further. The rest of the loss was taken back later by spacing the array columns (see the section on the drawn blocks together).

## Gain8 layout

The gain8 stage is drawn with the fine stage's shared procedures and floorplan: the PMOS mirror array on top, the switch and inverter rows, one load row and one input row per side, the tail switches, the cascodes and the NMOS mirror array at the bottom. The fixed input and load devices are 11.46 units wide in 11 fingers, and no finger width on the 10 nm grid divides 26.36 or 4.58 um by 11. Seven fingers of each are therefore drawn 10 nm wider than the other four (2.40 and 2.39 um, 0.42 and 0.41 um), which keeps the totals exact. The NMOS mirror array is 32 rows by 25 columns and the PMOS array 24 rows by 11 columns, dummies aside, and every mirror device's centroid lies within 0.021 um of its array's centre. Each load and input row holds two odd counts (11 fixed fingers and 7 units) in an even number of places, which cannot be centred exactly, so one of each sits in the middle and their centroids lie 0.07 um and 0.11 um to either side (under a tenth of a unit pitch). DRC and LVS are clean and the cell is 35195 um2 (`signoff run signoff/pga_gain8.toml`).

The step of the stage on its own, driven through gain16 and loaded by the fine stage, stays well inside its 0.5 dB limit, and the extracted layout moves it by under 1 mdB (gain8 testbench, `signoff sim signoff/pga_gain8.toml gain8 --schematic` at each corner for the schematic, `signoff run signoff/pga_gain8.toml` for the extracted layout).

| Corner | Step, extracted (dB) | Step error, schematic (dB) | Step error, extracted (dB) |
|---|---|---|---|
| tt | 7.958 | 0.0425 | 0.0421 |
| slow_cold | 8.056 | 0.0560 | 0.0565 |
| slow_hot | 8.007 | 0.0064 | 0.0067 |
| fast_hot | 7.888 | 0.1119 | 0.1115 |

The whole chain at tt, with the fine stage extracted in both columns, before (gain8 schematic, revision 8419e3f) and after (gain8 extracted, revision f70ca23). Bandwidth and noise come from `signoff sim signoff/pga.toml bandwidth noise gain --corner tt -j 2`, the offset from `signoff sim signoff/pga.toml offset --corner tt --samples 0 -j 2` and the model agreement from `signoff sim signoff/pga.toml model --corner tt`.

| Figure at tt | gain8 schematic | gain8 extracted |
|---|---|---|
| Bandwidth at code 31 (MHz) | 95.8 | 85.0 |
| Input-referred noise at 10 MHz, code 31 (nV/rtHz) | 9.009 | 9.004 |
| Residual output offset at code 31, nominal (mV) | -0.204 | -0.204 |
| Model agreement (dB) | 0.0020 | 0.0022 |

- **The chain lost 12% of its bandwidth on the first extraction.** With the PMOS array in 20 rows the chain fell from 95.8 to 84.3 MHz at code 31 (bandwidth testbench, tt). The source drain nets carried 114 fF (PDGP, 83 fF of it to VDD) and 106 fF (PDGN) of wiring, and at code 31 both hang on gain8's outputs through the closed source switches. In 24 rows each source device fills two nearly full columns per half instead of three at three quarters, which took the nets to 102 and 97 fF and the chain to 85.0 MHz. With the capacitors of the extracted gain8 taken out net by net, the bandwidth testbench's tt deck reads 93.0 MHz without those on PDGP and PDGN, 89.9 MHz without those on OUTP and OUTN and 99.4 MHz without any. The capacitance grows with the number of units, from each unit's drain pads and from a drain strap that runs 0.6 um from the next column's supply strap, so a further cut needs a change to the shared array procedure, made later (see the section on the drawn blocks together).

## Drawn blocks together

With the fine stage, both buffers, gain16 and gain8 all extracted, the chain's bandwidth at code 31 fell to 71.9 MHz at tt and 58.5 MHz at fast_hot, under the 60 MHz limit (bandwidth testbench). In every array a column's drain strap and its drain contacts ran 0.34 um from the next column's source contacts and VDD strap, and most of the source drain nets' wiring went to VDD there (107 of 147 fF on gain16's PDGP). The arrays now leave 1.3 um between columns instead of 0.3 um, which takes PDGP to 95 fF in gain16 and 64 fF in gain8. A gap of 2.3 um took off only 1 fF more. The chain then reaches 79.5, 102.1, 78.6 and 65.1 MHz at tt, slow_cold, slow_hot and fast_hot (`signoff sim signoff/pga.toml bandwidth`, all five drawn blocks extracted, revision 458a7ee).

- **The function testbench lost its follower probes.** It saves the input followers' currents by device name, and Magic numbers the devices of an extracted cell. `layout/parallel.py` now gives each merged device the schematic's name where exactly one schematic device has its model and nets and no other merged device does, so the followers are XM8 and XM9 again. Dummies and devices with ambiguous nets keep Magic's names.

## Model

- **Magic names either end of a channel the drain.** In the extracted fine stage some load units have OUTP as drain and VDD as source, so a search for loads by drain found none. The model's netlist reader now takes a device by the two nets of its channel. The PSP model reports gm, gmb and gds in its own forward frame, so a reversed device reads the same as one drawn the other way round (a two-device deck at tt).
- **The offset loop lifts the 1 MHz gain at code 31.** The loop transfer H at 1 MHz has a real part near half its imaginary part (GP filter and mirror lag), so 1 - A_f H is below 1 in magnitude and the loop adds 0.24 dB at code 31 at tt (model_loop_loss_code31_db = -0.237, model testbench). A loop term built on the magnitude of H alone would lower code 31 instead, so the model uses the complex H measured at 1 MHz at both states of G4.
- **The model reads gain8's range 0.04 dB high and gain16's 0.05 dB low** at tt against the 32-code chain. The sources' and bleeds' output conductance is left out, and the fixed units' figures are the mean of the all-high and all-low operating points. The worst-step-error difference stays at 0.06 dB or less at every corner.

## Testbenches

- **A swept noise run leaves its integrated plot current.** After the 10 MHz point the noise testbench runs a sweep for the datasheet's spectrum, and `inoise_spectrum` was not found, because ngspice makes the swept run's density plot (noise2) and then its integrated plot (noise3), which stays current. The testbench selects noise2 before it writes the spectrum.
- **Swapping the OTA's input ports on the drawn sheet swaps nothing.** On the redrawn pga_dcoc sheet the two input ports are joined to the pair by wires, and exchanging their labels also exchanges their order in the subcircuit's port list, so the top level still reached the same gates. The planted fault swaps the two sense nets where the core instantiates the offset loop.
- **ImageMagick cannot read xschem's SVG as written.** Its own renderer stops with "vector graphics nested too deeply" on the style classes and draws no text without a font. `make schematic-png` writes the classes inline with awk, sets DejaVu Sans and a light colour scheme, and fails on any message from `convert`.
- **A reset cost more than the operating point.** In the 32-code AC testbenches each code was set with `alterparam` and `reset`, and a reset reloads the whole netlist with its model cards, about 0.9 s each. The gain pins (and the input offset) are now set with `alter` on the sources, and the gain testbench takes 32 s of CPU at tt instead of 42 s with the same gains to the last printed digit. Each operating point still takes about 700 Newton iterations. Nodesets from one code did not help the others, because the switched nodes of each stage move with the code.
- **Transients that settle a DC level do not need nanosecond steps.** The offset testbench ran 100 us at a 10 ns maximum step and now runs at 500 ns: 9.9 s against 56 s per run, with the residual offset within 0.05 uV of the fine-step result. The function testbench now runs at 50 ns steps (20 s against 141 s at tt). Its code-31-over-code-0 gain moves by 0.001 dB, while each tone amplitude reads 0.8% lower, because 20 points per 1 MHz cycle trim the peaks of both alike. The compression testbench runs at 2 ns steps instead of 1 ns (about 200 s against 288 s), and the compression point moves by 0.1 mV.

  | Testbench, one run at tt | CPU before (s) | CPU after (s) |
  |---|---|---|
  | offset | 56 | 9.9 |
  | p1db | 288 | 200 |
  | function | 141 | 20 |
  | gain | 42 | 32 |
  | hp | 86 | 54 |
  | stability (now codes 0, 15, 16 and 31) | 10 | 14 |

- **The rating check could not tell start-up from signal.** The kit's check prints every device past its rating at every solve, with no time, and the rating testbench started its tone with the supply ramp. It now stops the transient at each window's end with a breakpoint, prints a marker line and resumes, and the post-processing splits the check's reports at those markers (start-up, settled with a 0.5 V tone, and clipped with a large 1 MHz tone, at code 31, then start-up and settled at code 0).
- **The unit-count fault stopped reaching its row once gain16 was drawn.** The planted slip changed gain16's schematic alone, so every chain testbench refused the extracted layout as no extraction of that schematic, and the fault ended in an error instead of a missed gain_step_min. A designer who drops a unit drops it from the layout script too, so the patch now changes both, the fault's build extracts the layout again, and the smallest step falls to 0.30 dB at tt (gain testbench on a patched copy).


## AGC testbenches

- **The first whole-circuit AGC run took 4.5 minutes for 14 us.** With the logic behind d_cosim, ngspice cut trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), and the default largest step of the `tran 2n` line held every step to 2 ns. The median step was 28 ps and each clock period took about 120 time points (agc testbench at tt with stand-ins for the detector and level shifters, 267 s of CPU). `set xtrtol=7` keeps the truncation tolerance of every other testbench, and `tran 10n` allows 10 ns steps between clock edges: 153 s for the same 14 us.
- **Most of the remaining time goes into the clock edges.** Each edge of the 20 MHz clock through the standard-cell inverters and the bridges costs about ten time points, and the time between edges two or three, so the clock sets the cost whether or not anything else moves. The testbench takes reltol = 1e-3 (ngspice's default) in place of the configuration's 1e-4, which gave 72 s for 14 us, and holds the clock low until the supply ramp is over. KLU was slower than the default solver on this deck (93 s against 72 s). The whole 34 us run took 142 s of analysis time at tt with the stand-ins.
- **The drawn detector took the run to 265 s at tt.** Its 112 devices nearly double the cost of each time point. The edges themselves were not the cost: every corner of the clock's pulse source is a breakpoint, after which ngspice cuts the step and grows it back by two per point, about ten points each. The clock is now a smooth square wave (a tanh of a sine) with 2.9 ns edges, which has no breakpoints, and the standard-cell inverters square it as they would a clipped-sine oscillator. Points per clock period fell from 31 to 12 (14 us runs at tt, 56 s against 142 s of analysis time with the first stand-ins). The clock also starts only 1.5 us before AGC_EN rises, and the run ends at 30 us.
- **The first code-step record showed 8 us of settling after the coarse step from 17 to 13.** The run stepped 40 us after power-up, while the offset loop at code 17 was still correcting 20 mV of input offset (the output's mean fell from 23 to 3 mV over the following 20 us), so the record measured the power-up and not the step. The first step now comes 80 us after power-up. Single-code steps then settle inside 0.25 dB of their final peak faster than one tone peak at slow_cold and within 0.26 us at fast_hot, and the coarse steps within 0.5 dB at once and within 0.25 dB after up to 4.25 us (`make agc-steps`).
- **ngspice's `rusage totaltime` prints nothing.** The testbenches print their CPU time with `rusage time`, whose line ("Total analysis time") the post-processing reads, once for each transient.

## Level shifter

- **The latch nodes went 0.59 V below VSS.** With MN2 driven straight from A and the complement from one inverter of the standard cell's size, Q fell to -0.59 V and QB to -0.35 V at slow_cold_high (ss, 3.63 V, -40 C), which put about 4.2 V across MP2's gate (level_up testbench). The NMOS that turns off let go before the other side had flipped, and its node, left floating, was pulled below VSS through the PMOS gate-drain capacitance. Resizing the PMOS (down to 0.3/0.6 um) or the NMOS (2.5 to 8 um) left Q between -0.53 and -0.59 V, and a slow-fall chain A to AB to AD failed too (-0.53 V), because it also delays MN2's turn-on. Each pull-down now has its own inverter with a strong PMOS and a weak 0.15/2 um NMOS, so the incoming NMOS turns on at once and the outgoing one lets go only after the latch has flipped. The latch nodes now stay within 0.035 to 0.071 V of VSS at every corner and crossing, and the delays fell to 1.51 and 1.83 ns at slow_cold_high.
- **A weak PMOS in the complement drivers made things worse.** It cut the latch overshoot above VDD from 3.81 to 3.67 V at fast_cold, but brought the undershoot back (-0.51 V at slow_cold_high) and raised the delays to 4.3 ns. The strong PMOS was kept, and the remaining overshoot of 0.17 to 0.20 V above VDD is listed as open.
- **The latch pull-downs have 3.6 times the width they need.** At slow_cold_high the latch still flips with 1.1 um pull-downs (26 ns), and at 0.8 to 1.0 um it does not flip, so 4 um leaves the margin that a 1.08 V gate drive needs.

## Detector

- **The detector with larger pairs and followers stopped the agc testbench at slow_cold.** Its revision with the comparator pairs and followers enlarged for offset ended the agc testbench's power-up at 1.36 us with 'timestep too small' at the IBIAS node (slow_cold), while tt, slow_hot and fast_hot ran and met every AGC row. The detector is back at its previous cut, whose strings are lengthened for the string sink's drain at 3.63 V and which ran through power-up at slow_cold and fast_hot in the longer AGC sequences (`make agc-long`).
- **The blocker sequence stopped at slow_cold.** With a 127 mV tone from 30 to 40 us at code 27, the run stopped at 123.7 us, during the recovery, with 'timestep too small' (`make agc-long`, case 4). The same sequence ran at fast_hot, where the loop came back from code 25 to the window after 95 us. It is listed as open.
- **Each polarity has its own string.** Each output pin carries a string of 14 rppd units with 10 uA from one mirrored copy of IB_DET, VLO at unit 5 and VHI at unit 8, so both thresholds of a polarity are a ratio of identical units from one current. Comparators placed straight on the pins and taps needed 243 fF of pin load for the offset that the ratio allows (104 fF with a quarter of the pair area, at a ratio sigma of 0.2 to 0.25 dB), so six identical NMOS followers buffer the pins and taps, and PMOS-pair comparators compare each tap's follower with the other pin's (pin load 79 to 83 fF, `make agc-blocks`).
- **The detector reads fast tones low.** At 30 MHz and tt its thresholds lie 31 to 35% above their slow values (2.1 dB of level), with a ratio of 3.90 dB (detector testbench with a wider search range, one run). The budgets hold at 10 MHz.
