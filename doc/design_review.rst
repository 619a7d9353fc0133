Design review
=============

The plan of the PGA was reviewed before any design work by reviewers who had no
part in it and who worked concrete cases through it by hand. A second reading
of the plan added two cases on the offset loop (rows 12 and 13), a review of
the first cut's netlists and waveforms added rows 14 to 17, and the change to
the offset loop's power-up was reviewed in the same way before it was built
(rows 18 to 20). A reading of the signed-off PGA's netlists, layout script and
records added rows 21 to 23, and the changes made for them (the output
followers' drain diodes, the larger references and feeders, the centred mirror
arrays) were reviewed before they were kept (rows 24 to 26). The plan of the
AGC loop was reviewed in the same way before it was built (rows 27 to 31). Each row below
gives the failing case, its severity, the fix that is in the design, and the
testbench or run that shows it. The runs named ``make ...`` are too long for CI
and are recorded, failures included, in ``doc/runs/``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An undegenerated OTA of gain 30 to 300 puts the code-31 high-pass corner
       at 0.3 to 1.7 MHz and takes up to 6 dB off the 1 MHz gain.
     - serious
     - The OTA is degenerated with rhigh into a transconductor of about
       2.5 uS that integrates on a cap_cmim C_I, so the corner is set by Gm
       and C_I.
     - ``hp`` at four corners (rows hp_corner and peaking), ``gain`` at 1 MHz.
       ``make crossings`` runs ``stability`` and ``gain`` at fast_cold and the
       other crossings (``doc/runs/crossings.md``).
   * - 2
     - With a gain of 10 ahead of the low-pass, the OTA clips on any output
       tone above about 26 mV and the loop rectifies it into an output offset
       of up to 0.3 V.
     - serious
     - The degenerated input stays linear over 0.5 V, and C_I keeps the OTA
       output ripple small.
     - ``p1db`` prints the mean output shift (offset_shift_v) beside op1db_v
       at 10 MHz, and ``make tone`` the mean output shift under a 1 MHz tone
       of 0.05 to 0.5 V at slow_cold and fast_hot (``doc/runs/tone.md``).
   * - 3
     - The input units' output conductance pulls code 31 about 1 dB low while
       every step still passes.
     - serious
     - A code-gain-error budget of 0.5 dB. k0 of each stage is set from its
       simulated range, with fractional fixed units, and not by cascodes,
       which would spend the slow_cold headroom. The correction spreads
       0.2 dB over the four corners.
     - ``gain`` rows gain_error_min and gain_error_min_mismatch at four
       corners and 20 samples.
   * - 4
     - A multi-megohm rhigh peaks about 2 dB near 300 kHz as a distributed
       line, and the kit model, which lumps its capacitance at the ends, hides
       it.
     - serious
     - No rhigh over about 1 Mohm stands as one instance; long ones are drawn
       as ten or more series pieces. Peaking is measured against the 10 MHz
       gain.
     - ``hp`` row peaking. After the start-up change no rhigh over 1 Mohm is
       left (the longest is 560 um, about 390 kohm). ``make rhigh`` runs
       ``hp`` and ``stability`` with each rhigh of 100 um or more in one, 10
       and 20 pieces at four corners (``doc/runs/rhigh.md``).
   * - 5
     - Sources matched to 0.5% of their own current move the gain16 load
       current by 3.2% and the 15-to-16 step by 0.38 dB at 3 sigma.
     - serious
     - Equal unit currents for input and load units, and a net error at each
       output node under 0.5% of the load current there.
     - ``gain`` rows gain_step_min_mismatch and gain_step_max_mismatch,
       20 samples.
   * - 6
     - A 9 Mohm, 22 pF gate low-pass takes about 1.3 ms to bias the followers,
       which makes the whole-chain transient too long for CI.
     - moderate
     - The followers' fixed part biases them at once and only the trim part
       waits for the loop. The function testbench starts its tone once the
       loop has settled.
     - ``function`` prints follower_start_s from power-up at codes 0 and 31
       (rows 17 and 19 give the start-up change that brought it under
       50 us). The testbench runs about 100 s of CPU at each corner on the
       schematic.
   * - 7
     - Breaking only the OTA output leaves the GN path closed and measures
       the wrong loop gain; with swapped OTA inputs that inner loop latches.
     - moderate
     - The loop is broken at both sense inputs at once with differential
       injection.
     - ``stability`` prints the DC loop gain at codes 0 and 31.
   * - 8
     - A loop of the wrong sign starts at +180 deg and reads a 270 deg margin.
     - moderate
     - The margin is read only where the loop gain at the lowest frequency is
       positive and real within 20 deg; otherwise -180 is printed. The offset
       figure comes from a transient.
     - The phase-margin tests (one-pole, two-pole, inverted loop) in
       ``tests/test_measure.py``. The planted fault ``ota_inputs_swapped``
       fails loop_phase_margin at every corner.
   * - 9
     - Switching tail gates onto a shared bias line dips it about 0.4 V and
       collapses a stage's bias for about 0.4 us at each code change.
     - moderate
     - Every tail, source and bleed keeps its gate on its bias line, and
       units are switched by series switches in their drains.
     - ``function`` switches code 0 to 31 with 1 ns edges. ``make steps``
       prints the settling to 1 mV and each stage's least tail current for the
       steps 15 to 16, 16 to 15, 7 to 8, 0 to 31 and 31 to 0 at slow_cold and
       fast_hot (``doc/runs/steps.md``).
   * - 10
     - 3.63 V across hv gate oxide on off load gates, inverters and switches.
     - moderate
     - Off load gates go to a local rail near 1 V, and devices with more
       than 2.5 V across the gate use L of 0.6 um or more.
     - ``make soa`` runs the whole chain at 3.63 V (fast_hot and fast_cold)
       with the kit's check on, from power-up at codes 31 and 0 with a 0.5 V
       tone, and lists every device past a rating (``doc/runs/soa.md``).
       Past the 3.0 V gate-to-drain or gate-to-source rating are the gain-pin
       inverters of every stage and of the offset OTA (3.63 V), and the fine
       stage's off load units (3.07 V at fast_hot), whose local rail sits at
       0.56 V there. That last case is open in ``signoff/pending``. The model
       cards also rate gate to bulk at 3.0 V and drain and source to bulk at
       1.6 V, which most devices near VDD exceed; the record lists them.
   * - 11
     - The output follower at 0.3 V of overdrive has 1.65 mS and a 127 MHz
       pole, not 250 MHz.
     - moderate
     - The output follower has 3 mS or more at 0.2 V of overdrive or less.
     - ``bandwidth`` at four corners, with the fine stage extracted in every
       whole-chain testbench.
   * - 12
     - The GN branch, which C_I does not integrate, closes a loop gain near 1
       at code 31 and moves the corner near 650 kHz.
     - serious
     - GN is taken from a replica of the OTA's mirror diode at its balanced
       current, through a 30 kHz filter, so the GN branch carries no loop
       signal and C_I alone sets the corner. A GN low-pass alone had left a
       slow settling tail.
     - ``hp`` and ``stability`` at four corners, ``offset`` prints the drift
       over its last 10 us.
   * - 13
     - The correction range is one-sided, and an offset bench of one polarity
       would pass a part whose trim runs out on the other.
     - serious
     - The trim reaches 63 to 77 mV of input offset in the trim-off direction
       and over 100 mV in the other, against a need near 30 mV. The offset
       testbench applies +20 mV and -20 mV to every sample and reports the
       larger residual.
     - ``offset`` at four corners, 30 samples.
   * - 14
     - At code 31 and 10 MHz the fine stage's loads cut off under signal: the
       chain's gain rose from 29.5 dB at 0.06 V to 32.9 dB at 0.62 V peak
       differential output, with HD3 near -33 dBc at 0.31 V.
     - serious
     - The fine stage is rebuilt from half units whose loads (0.5/2.6 um) run
       near 0.85 V of overdrive at tt, so the gain stays within 1 dB of its
       small-signal value up to 0.5 V at every corner.
     - ``p1db`` prints gain_expansion_half_volt_db, gain_expansion_db and
       hd3_dbc beside op1db_v at four corners.
   * - 15
     - Code 0 sat at -1.24 to -1.76 dB, so the IP gave about -1.4 to 29.7 dB
       and not 0 to 31 dB.
     - moderate
     - Code 0 is aimed at 0 dB within 0.5 dB at every corner, through
       gain16's beta: its unit loads are 2.8/0.7 um and its fixed loads
       6.4/0.8 um, because at L = 0.6 um beta fell 0.5 dB at slow_cold. Code
       0 reads +0.29, +0.05, -0.27 and +0.26 dB at tt, slow_cold, slow_hot
       and fast_hot.
     - ``gain`` prints gain_code00_db at four corners.
   * - 16
     - The 15-to-16 step spread from 0.95 dB at slow_cold to 1.24 dB at
       fast_hot, because gain16's range and the sum of gain8's and fine's
       ranges tracked differently.
     - serious
     - Partly fixed. gain16's fixed loads are lengthened to 0.8 um, which
       raises its range at -40 C against 85 C: the step now runs from 0.89 dB
       (slow_cold) to 1.09 dB (fast_hot), with 0.91 dB at slow_hot. The
       remaining spread is listed in ``signoff/pending``.
     - ``gain`` at four corners, and ``make spread``: the gain mismatch rows
       and the offset row at every corner, and gain, bandwidth and offset at
       0.6 and 1.2 V of input common mode at slow_cold and fast_hot
       (``doc/runs/spread.md``).
   * - 17
     - From power-up at code 0 the followers took 349 us (tt) and 429 us
       (slow_cold) to reach 90% of their current: the P trim started off
       behind a dead zone and the code-0 loop corner was near 2 kHz.
     - serious
     - C_I and the GP capacitor are returned to GN, which starts at the
       natural level, so both trims start balanced. The trims are resized to
       28 um2 of gate, so their own gate capacitance moves GP little.
     - ``function`` prints follower_start_code0_s and follower_start_code31_s
       at four corners, and ``make crossings`` at the crossings.
   * - 18
     - With C_I returned to GN, the OTA's current flows into GN, which reaches
       both trims. Once a 20 mV input offset is corrected the two trims differ
       in gain, so the path is no longer common mode: peaking reached 1.1 to
       1.3 dB at +20 mV and 6 to 9 dB at +40 mV, and the corner 190 kHz at
       -40 mV (review's own decks).
     - serious
     - GN is held low-impedance up to about 1 MHz: 40 pF on GN, 26 kohm from a
       replica of 24 mirror diodes at 25 uA.
     - ``hp`` and ``stability`` apply +20 mV and -20 mV of input offset in
       every run and report the worse.
   * - 19
     - The trims start balanced, but at code 0 the P trim must still move the
       whole correction at the code-0 loop rate: 56 us at slow_cold with wcs
       passives for +20 mV, against the 50 us aim.
     - moderate
     - While G4 is low the OTA runs three times the tail current with a third
       of the degeneration, so its Gm is three times higher and its linear
       range stays near 0.5 V.
     - ``function`` at four corners and at the crossings, and with a 200 us
       supply ramp at slow_cold.
   * - 20
     - The initial GP - GN error is larger than the plan's 10 mV, because the
       OTA drains INT while its mirror starts.
     - minor
     - None beyond row 19's faster loop, which absorbs it.
     - ``function`` prints trim_drive_start_v, GP - GN 1 us after the ramp.
   * - 21
     - At 3.63 V and -40 C the rating record showed the output followers at
       3.63 V from drain to source, the fine stage's P output at 3.15 V and
       its rail at 0.16 V. The record started the tone with the supply ramp,
       so start-up and signal were mixed.
     - serious
     - The rating testbench stops at each window's end and splits the kit
       check's reports into start-up, settled and clipped windows. With the
       larger feeders the rails and PB come up within the ramp. Each output
       follower has an NMOS diode in its drain, so it keeps its drain-source
       and gate-drain voltages under 3.0 V with signal.
     - ``make soa`` at fast_cold and fast_hot at 3.63 V prints each window's
       devices past 3.0 V, the rails and the fine outputs
       (``doc/runs/soa.md``).
   * - 22
     - At slow_cold the smallest step under mismatch was 0.572 dB at 1.1 V and
       0.496 dB at 1.2 V of input common mode, and the mismatch rows ran at tt
       only in CI.
     - serious
     - The PMOS references and their feeders have four times the area in all
       three stages, and gain16's fixed loads are narrowed to 6.16 um, which
       lifts its range by about 0.07 dB at every corner.
     - The gain mismatch rows run at every corner in CI. ``make spread`` runs
       them at 0.6, 1.1 and 1.2 V at every corner and with ss MOS and bcs
       passives, and prints each stage's high-state gain spread from the
       block testbench (``doc/runs/spread.md``).
   * - 23
     - The fine stage's mirror arrays put the NB reference four columns right
       of centre and two bit tails left of it, so a gradient moved each output
       node's balance where neither mismatch simulation nor LVS sees it.
     - moderate
     - Every mirror array is centrosymmetric: the right half is the left half
       turned by 180 degrees, odd units sit in a centre column about its
       middle row, and the references and feeder are innermost.
     - The layout scripts print each mirror device's centroid offset
       (``make layout``). All are zero but the fine stage's MBD (5 units,
       0.375 um), gain16's MTF (195 units, 0.010 um) and gain8's sources
       and bleeds (91 units each, 0.015 and 0.021 um).
   * - 24
     - With the drain diode alone, a clipped output at VDD cuts the follower
       off, the diode node decays to 0.23 to 0.33 V, and the follower sees
       3.29 V from source to drain at 10 MHz and 3.40 V at 1 MHz (review's
       own half-circuit at 3.63 V and -40 C).
     - serious
     - A 40 uA source from the buffer's PB mirror holds each diode on, so its
       node stays at 0.73 V or more.
     - ``make soa`` drives a 200 mV tone at 1 MHz into the chain at code 31 in
       a window of its own (clipped) and lists every device past 3.0 V there.
   * - 25
     - A feeder multiplied by four with its cascode left at one unit would
       drop its drain to 0.14 V at slow_cold and deliver 10% less current.
     - minor
     - None needed: each feeder's cascode was widened with it (80, 20 and
       24 um).
     - The schematics, and LVS of each drawn stage.
   * - 26
     - A unit left over from an odd count sits in the centre column off the
       middle row, so a gradient of g per row moves that device by g y/n.
     - minor
     - None: the leftovers are single units of large devices, and the printed
       offsets are at most 0.375 um.
     - The centroid offsets printed by ``make layout``.
   * - 27
     - VLO and VHI are 4.1 dB apart. With each threshold free to move 1.5 dB
       on its own, VHI 1.5 dB low and VLO 1.5 dB high leave a 1.1 dB window,
       under the largest step the rows allow (1.5 dB), so a tone inside it
       hunts between two codes.
     - serious
     - Both thresholds come from one mirrored current in one rppd string, and
       the comparators are matched, so the level may move 1.5 dB but the
       ratio VHI/VLO only 0.5 dB, and the window holds a 1.5 dB step.
     - ``make agc-blocks`` runs the detector's testbench at every corner and
       over 20 mismatch samples and prints both thresholds and their ratio
       (``doc/runs/agc_blocks.md``). ``agc_logic`` runs every case with the
       thresholds 1.5 dB high and low and the ratio 0.5 dB narrow from either
       side, and with gain tables of 1.5 dB and 0.5 dB steps (row
       agc_logic_bench).
   * - 28
     - With the hit latches cleared only after a code change, a loop that
       settled with LO latched never rises after the input drops 20 dB, and at
       code 0 after an over-range input HI stays latched for good.
     - serious
     - Every window starts with a CLR pulse, whether or not the code changed,
       and the window leaves out the cycles whose hits still predate the
       clear.
     - ``agc_logic``: the 20 dB down-step and an over-range burst at code 0
       followed by a tone inside the window. ``make agc-long`` runs the
       20 dB step and a blocker burst on transistors (``doc/runs/agc_long.md``).
   * - 29
     - A tone 12 dB above the window needs 11 to 14 steps. With one step per
       window and a blanking sized for slow_cold, the attack takes 175 to
       225 us against 100 us.
     - serious
     - A HI acts as soon as it is synchronised, and one that arrives within
       four counted cycles of a window's start lowers the code by 4. The
       blanking B of 32 cycles comes from single-code and coarse steps
       recorded at slow_cold and fast_hot at low, middle and high codes and
       across the G3 and G4 flips.
     - ``make agc-steps`` (``doc/runs/agc_steps.md``). ``agc_logic`` times every
       attack against 100 us. ``make agc-long`` runs tones 8 and 12 dB above
       VHI from code 31 on transistors.
   * - 30
     - 160 us or more of the whole chain with a 20 MHz clock and bridged logic
       runs several times longer than the function testbench, at four
       corners.
     - moderate
     - The agc testbench settles the offset loop in manual mode, starts the
       clock after the supply ramp, and enables the loop on a tone 1.5 codes
       above VHI, 34 us in all. Longer sequences go to ``make agc-long`` and
       to the logic testbench.
     - ``agc`` and ``function`` print their CPU time (cpu_s), and ``.ci/run``
       prints each configuration's.
   * - 31
     - The plan took the detector's bias from the bias block through a core
       cell that the port table did not have.
     - moderate
     - pga_bias gains IB_DET, pga_core carries it as a port and pga leaves it
       open, and pga_agc wraps pga_core.
     - ``agc`` runs the detector from IB_DET in the whole circuit. LVS of a
       drawn pga_bias follows when the bias block is drawn.
   * - 32
     - At 0.3 V out the low codes and code 16 compress, and a MAN change
       across a clock edge shows an intermediate code.
     - moderate
     - The documents say small signal and synchronous MAN.
     - None, documents only.
