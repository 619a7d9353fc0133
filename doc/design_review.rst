Design review
=============

The plan of the PGA was reviewed before any design work by reviewers who had no
part in it and who worked concrete cases through it by hand. A second reading
of the plan added two cases on the offset loop (rows 12 and 13). Each row below
gives the failing case, its severity, the fix that is in the design, and the
testbench or run that shows it. A test marked *later* does not exist yet and is
listed in ``signoff/pending``.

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
       The run at fast_cold is *later* (crossing runs).
   * - 2
     - With a gain of 10 ahead of the low-pass, the OTA clips on any output
       tone above about 26 mV and the loop rectifies it into an output offset
       of up to 0.3 V.
     - serious
     - The degenerated input stays linear over 0.5 V, and C_I keeps the OTA
       output ripple small.
     - ``p1db`` prints the mean output shift (offset_shift_v) beside op1db_v
       at 10 MHz. The 1 MHz tone sweep is *later*.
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
     - ``hp`` row peaking. The 10 against 20 piece comparison is *later*.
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
     - ``function`` prints follower_start_s. At code 0 it is 429 us at
       slow_cold, because the P trim starts off and the code-0 loop is slow,
       so the 50 us aim is missed and listed as pending. The testbench runs
       140 s of CPU at each corner.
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
       ``tests/test_measure.py``. The planted OTA swap is *later*.
   * - 9
     - Switching tail gates onto a shared bias line dips it about 0.4 V and
       collapses a stage's bias for about 0.4 us at each code change.
     - moderate
     - Every tail, source and bleed keeps its gate on its bias line, and
       units are switched by series switches in their drains.
     - ``function`` switches code 0 to 31 with 1 ns edges. The settling print
       of each step is *later*.
   * - 10
     - 3.63 V across hv gate oxide on off load gates, inverters and switches.
     - moderate
     - Off load gates go to a local rail near 1 V, and devices with more
       than 2.5 V across the gate use L of 0.6 um or more.
     - The run at 3.63 V with the kit's safe-operating-area check is *later*.
   * - 11
     - The output follower at 0.3 V of overdrive has 1.65 mS and a 127 MHz
       pole, not 250 MHz.
     - moderate
     - The output follower has 3 mS or more at 0.2 V of overdrive or less.
     - ``bandwidth`` at four corners. The run with the fine stage extracted
       is *later*.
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
