Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by working concrete
cases through it at the worst corner with real loads. Each fault below was shown by a hand
calculation. The table keeps the failing case, its severity, the fix now in the design and the test
or run that covers it. "Pending" means that the covering test belongs to a part that is not built
yet, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A first-order loop leaves every odd dead-time harmonic to 20 kHz at one level, since both
       fall as 1/n. At 3.6 V, 16 mW, 1 kHz and 82 kHz crossover THD is -64 dB at 5 ns of dead
       time, against the -70 dB row.
     - high
     - Capacitive T feedback with a zero at 40 kHz (``loopnet``). Dead time of 1.5 to 4 ns at
       3.6 V. THD budgeted as the RSS of all harmonics to 20 kHz.
     - The model bench sweeps the pre-driver and bridge over 15 load currents from -60 to 60 mA
       and gives the model each edge's equivalent delay against current (``benches/params/bridge.sp``).
       Rows ``thd`` (model, 10 samples at tt, ss and ff) and ``bridge_overlap``; ``make thd-long``
       scales the edge error's spread (doc/model-results.md).
   * - R2
     - Fitting each integrator output between its own comparator's edges blends in the other
       output's edges, so a ratio of 0.45 read about 0.13 and a channel at 1.0 would pass.
     - high
     - Both waveforms are cut at every edge of either bridge output and at every triangle vertex,
       and the piece after each edge of the watching output is fitted over its middle 80 %.
     - ``tests/test_ripple.py``: a synthetic BD waveform reads 0.45 and 0.72 with the integrator
       slopes scaled by 1.6, and the blended fit reads low. The ``ripple`` bench at every corner.
   * - R3
     - Mute with both low sides on leaves the OTA inputs at 0.53 to 0.67 V, where the NMOS pair is
       off and the loop locks up at release.
     - high
     - Mute switches both bridges in phase at 50 % duty, timed like the comparators at zero input,
       and hands over where both comparators agree with it.
     - ``startup`` bench prints the lowest OTA input common mode during mute: rows
       ``mute_common_mode`` (tt) and ``mute_common_mode_low_input`` (ss, 0.8 V input common mode).
   * - R4
     - With VBAT present and VDDA off, or with the clock stopped, the bridges can hold opposite
       states and put VBAT/32 ohm into the receiver.
     - high
     - A VBAT-domain VDDA-good sensor in ``predrv`` holds both low sides on, run falls at once with
       en, and the triangle watchdog drops run within 10 us of a stopped clock.
     - ``sequence`` bench (row ``sequence_current``) and ``clkstop`` bench (rows
       ``clock_loss_current`` and ``clock_watchdog``), at ss and ff.
   * - R5
     - The OTA input common mode reaches 0.94 V and 1.59 V at the ends of battery, input common
       mode and corner, outside the first range of 0.95 to 1.55 V.
     - medium
     - OTA input common-mode range of 0.90 to 1.60 V at VDDA = 1.71 V at both temperature ends.
     - Row ``ota_cm_range``: ``benches/ota_cm.sp`` sweeps the OTA's input common mode in its
       network from 0.85 to 1.65 V at VDDA = 1.71 V, -20 and 85 C, at tt, ss and ff, and prints the
       worst deviation of the 10 kHz gain from its value at 1.25 V over 0.90 to 1.60 V (at most
       1 dB). ``signoff sim`` on the schematic read 0.31 to 0.33 dB (0.39 to 0.53 dB at 1 Hz). The
       ``power`` and ``ripple`` benches run at every corner.
   * - R6
     - The triangle amplitude does not cancel and reached 0.36 to 1.44 V at ff and -20 C, outside
       the comparator's and the OTA's ranges.
     - medium
     - Nominal Vtp of 0.7 V, comparator input range of 0.35 to 1.45 V, delay of at most 15 ns at
       0.28 V/us. The comparator's gain inverter has a feedback resistor, so it rests at its own
       trip point, which is also that of the identical inverter after it, and no systematic
       offset adds to the delay. The servo filter no longer loads tri (12.8 Mohm and 0.25 pF in
       place of 800 kohm and 4 pF), which bent each ramp by 10 % toward its far end.
     - Row ``cmp_delay``: ``benches/cmp_delay.sp`` ramps the input difference at 0.28 V/us through
       1 kohm on each side at 0.35 to 1.45 V common mode, at tt, ss and ff with VDDA = 1.71 V
       (``signoff sim`` on the schematic: 10.7, 13.2 and 10.2 ns). ``trigen`` bench at every
       corner at -20 and 85 C: rows ``triangle_amplitude`` (0.54 to 0.96 V),
       ``triangle_slope_match`` and ``triangle_slope_range`` (2 % each, the latter on held ramps to
       1.4 V and 0.4 V). Both are met since the ramp source became a low-voltage cascode and Ctri
       was centred (0.542 to 0.959 V and 1.50 % at worst in the clean-clone CI run at f9abd95).
   * - R7
     - The triangle level servo has no DC operating point with tri_clk static, so an AC bench
       measures the V-to-I amplifier alone.
     - medium
     - ``trigen_loop`` takes the V-to-I loop from AC and the servo from the overshoot of the
       per-period mean of tri after a 1 pC charge step.
     - ``trigen_pm`` row at every corner. The planted fault makes the servo's filter capacitor
       sixteen times too large (``tests/faults/servo_filter_cap.patch``) and must fail the row.
   * - R8
     - At 1.5 CPU seconds per microsecond the channel runs alone take 22 minutes of CI on 8 cores.
     - medium
     - 40 us of settling, the mute counter stops after release, bridge devices as few instances
       with nf, and the channel's rate is measured.
     - The README gives the measured rate, the whole CI time and each bench's seconds. The rate is
       2 to 3.5 CPU seconds per microsecond with eight runs side by side, above the plan's 1.5. CI
       came within its 45 minutes at f9abd95 (R10), and its CPU seconds against a two-core machine
       are R16.

A second reading of the plan found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - In mute the integrator has no differential feedback, so an OTA offset of 4.5 mV or 5 mV of
       DC at the input winds it up past the triangle within 80 us. The comparators then never agree
       and the channel never leaves mute.
     - high
     - ``hold`` from ``ctrl`` closes transmission gates in ``loopnet`` that put 500 kohm across
       each integrator during mute, so its differential state stays within a few times the offset
       and starts near zero at hand-over.
     - ``offset`` bench with its 10 mismatch samples fails unless hand-over happens.
   * - C2
     - The offset and start-up figures could pass while the channel is still muted, since both
       outputs are then identical and switch correctly.
     - high
     - ``torrentmeas.bench`` finds hand-over from the fall of ``hold`` and fails when it never
       comes. Offset and idle windows start 10 us after hand-over, each tone record 25 us after the
       tone starts (R19), and start-up counts to a settled output after hand-over. The tone benches also print mute_returns, the rises of ``hold`` after
       hand-over.
     - ``tests/test_bench.py`` (a run that stays muted must fail; a return to mute is counted),
       and the ``offset``, ``idle`` and ``startup`` rows.
   * - C3
     - The PSRR row is judged on the model, which takes no OTA common-mode rejection. A sample
       with 55 dB of CMRR gives 61 dB of PSRR while the model would print 68 dB.
     - high
     - The model must take each sample's OTA input offset against input common mode around the
       3.6 V operating point and use it in its PSRR run.
     - The OTA deck of the model bench sweeps the input common mode by 0.1 V either side of
       vbat/6 + 0.6 V and gives the model vos_cm_slope; the model's PSRR run moves the OTA's
       offset with its own input common mode. Row ``psrr`` on 10 samples at each corner; ``make
       budget`` splits it between the network and the OTA.

A reading of the landed channel, block by block, with its figures from its clean-clone CI run and
its cost measured with short probes of the ripple deck, found seven more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - ctrl's hand-over flop falls back to mute one to six times in a tone run, because ngspice
       solves a standard-cell latch into its other state inside one time step. The switching row
       misses at tt, and every tone figure carries the artefact.
     - high
     - A simulator set-up that is sound, shown by runs, never a change that hides the flip. The
       ngspice on this machine's PATH is built with the Newton predictor; Debian's package is not,
       and with Gear and a 50 ns step ceiling it returns far less often. The benches now use that
       build and set (``make sim``), with the bypass of unchanged devices. It is not yet sound: the
       clean-clone CI run at f9abd95 returned to mute twice in 14 tone and clipping runs, and its
       divider flop missed one toggle in a ripple run. A 140 us cut of the power deck at ss repeats
       the returns of its CI run to the nanosecond and shows each as the master latch of sel
       flipping while opaque, in the step where a comparator output starts to switch
       (doc/failures.md, Bypass, and three returns taken apart), so the flip stays open. The
       divider's missed toggles have a cause of their own: at nine fixed rising clock edges of a
       tone run ngspice lands on the start of the clock's 1 ns ramp without its breakpoint cut
       and crosses up to 0.77 ns of the ramp in one step. The miss at f9abd95 came at one of
       them, and with the KLU solver the efficiency run at tt of 3d8c1df missed at another, so
       KLU is not taken (doc/failures.md, The solver, and the clock edges that ngspice steps
       across).
     - Rows mute_returns_efficiency, mute_returns_power, mute_returns_ripple and
       mute_returns_clipping (at most 0) on the runs of each tone bench, and the switching row;
       pending (handover_flip) while they fail.
   * - R10
     - A 400 us tone run costs 2,900 CPU seconds or more with runs side by side, and the whole CI
       took 104 of its 120 minutes before the extracted OTA, the model and the logic flow.
     - high
     - Mute of 16 carrier periods in place of 32, 10 us of settling after hand-over in place of 40,
       tone records of 325 us and offset and idle records of 118 us, Gear with ngspice's default
       tolerances and a 50 ns step ceiling in place of Gear with bypass and chgtol = 1e-15, the
       clipping bench at ss alone, its rows first among the rows of our own, and then the bypass
       of unchanged devices, which takes a quarter off each tone run with the same figures.
     - ``.ci/run`` prints its elapsed time (2,450 s at f9abd95 and 2,603 s at d86179b, 3,563 s at
       4c24662 before bypass, 3,811 s at 94e071d with the model's, agreement and logic runs,
       3,151 s at 3d8c1df with the KLU solver, which is not kept, and 3,929 s at b4b2ebc); the
       README gives each bench's CPU seconds. Not met: 45 minutes (``ci_cpu`` in signoff/pending).
   * - R11
     - trigen_loop records 80 us after its 1 pC step and takes its final value from the last four
       periods, so a servo with about 21 degrees of margin reads 66 degrees.
     - high
     - The step comes after 350 us of start-up and the record runs 440 us past it.
       ``torrentmeas.bench`` prints no margin unless the last 16 per-period means lie within 1 % of
       the peak deviation of their final value and that value within 1 % of the level before the
       step.
     - The planted fault of R7 reads 41.5, 39.8 and 43.1 degrees at tt, ss and ff (66.8 degrees at
       tt on the old bench) and fails trigen_pm, where the servo reads 62 to 64 degrees.
       ``tests/test_servo.py`` holds known answers for the margin and runs that must not settle.
   * - R12
     - clkstop started a full-scale tone at t = 0 and stopped the clock at 112 us; at ss hand-over
       could come only after about 110 us, so the bench could read no current with the bridges
       still muted.
     - medium
     - The tone starts at 36 us, as the mute ends, and the clock stops at 61 us. The deck prints
       its figures only when hold fell 10 us or more before the stop (hold_lead_us), so a run that
       was still muted fails its rows.
     - clock_loss_current and clock_watchdog at ss and ff.
   * - R13
     - The efficiency, output-power and start-up measurements have no known-answer tests, so
       efficiency without VDDA power, a gain of -6.02 dB or a start-up from the wrong period would
       pass.
     - medium
     - Known-answer tests on a synthetic BD channel: output power within 0.5 % of (0.3 VBAT)^2 / 64,
       efficiency with 18 mW from the battery and 7.2 mW from VDDA (101 % if VDDA were left out),
       gain of 1.08 V over 0.2 V, and a start-up that settles inside a known carrier period.
     - ``tests/test_bench.py`` in ``make test``.
   * - R14
     - The start-up bench raises en with both supplies already up, so power-up and each
       self-biased block's start-up are not shown.
     - medium
     - The start-up bench powers the channel up from zero: VBAT rises from 2 to 8 us, VDDA and the
       reference from 10 to 16 us, the clock starts at 16 us and en rises at 24 us. Start-up is
       still timed from en.
     - startup row at every corner (``benches/startup.sp``, ``t_up = 20u``).
   * - R15
     - The README called the ripple row met on the schematic OTA, where the row names the
       extracted one.
     - low
     - The OTA is drawn (``make core``, doc/ota_layout.md), and every channel bench simulates its
       extracted layout, so the ripple row is judged as it names.
     - README and the ripple row.

A second reading of the landed channel, with its start-up and ripple runs taken apart by carrier
period and by the tone's phase, found eight more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - The spec check cost 16,960 CPU seconds at f9abd95, about 141 minutes on a two-core machine
       against CI's 120, before the model's runs are added.
     - high
     - Mute of 12 carrier periods in place of 16, tone records that start 25 us after the tone and
       the tone started at hand-over, offset, idle, start-up and clock-loss records cut to what
       they measure, and the comparator offset found by a coarse and then a fine sweep. Tried and
       not kept: a clock gate on ctrl after hand-over (no saving, kept as ordinary practice), a
       ripple record of half a tone period (its worst moved at tt, 85 C) and a longer step
       ceiling (1 % fewer iterations). The cost per microsecond is set by the bridge edges, which
       take about 60 steps under 0.3 ns each, and by the transistor count, since the kit gives
       every transistor a model of its own: the OTA's extracted fingers are merged into devices
       with nf, which takes about a tenth off each channel run (doc/failures.md). ngspice then
       runs with jemalloc as its allocator (a quarter off each channel run with eight side by
       side, the same raw data to the bit), the mute is 15 clocks, the ripple record holds the
       tone's two zero crossings, whose windows of 30 degrees held the worst piece in all six
       ripple runs at 2926651, and the idle alternation at ss and ff is taken in the start-up
       runs. The ripple tone then starts at phase 112 so that its deck runs 220 us, and the
       bridge and trigen_loop benches take step ceilings of 0.5 and 20 ns. The KLU solver took a
       sixth off the whole run but is not taken: its operating point is false where only gmin
       ties a node down, and with the channel started from zero in its place the efficiency run
       at tt missed a divider toggle (R9).
     - ``.ci/run`` prints its CPU seconds. The clean-clone run at 32a0f21 spent 16,675 s in
       its 124 bench runs (file times), about 140 minutes on two cores. The one at 2926651, with
       the model's, agreement and logic runs, took 7,751 s and 56,931 CPU s on a slower machine,
       and the one at 94e071d 3,811 s and 27,607 CPU s on a machine of that kind, the one at
       b4b2ebc 3,929 s and 29,065 CPU s, with its unchanged offset runs a fifth slower. Not met:
       ``ci_cpu`` stands in signoff/pending with the attempts and these figures.
   * - R17
     - The start-up run at ff never settled: after hand-over the output's per-period mean
       alternated by about 20 mV between adjacent periods, a dead zone near zero input.
     - high
     - No coupling between the two sides was found: one comparator on its own bias and its own
       copy of tri kept the alternation. At ngspice's trtol of 7 a comparator edge and the bridge
       edge after it fell in one step of 5 to 10 ns, which dropped the pre-driver's 5.4 ns on that
       side. The idle and start-up decks, whose figures rest on per-period means of a few
       millivolts, run with trtol = 2, and every edge then takes its real delay. The tone decks
       keep trtol = 7 for CI's time, so their edges can carry up to one step of timing error.
     - Rows ``idle_alternation`` (ss, ff) and ``idle_alternation_tt`` (at most 10 mV), and
       ``startup`` at tt, ss and ff, out of pending.
   * - R18
     - Only a proportional servo of about 1 uS held the triangle's mean, which 30 mismatch samples
       put 58 mV sigma off VREF, and the OTA's common mode followed VREF, so both bridges' duty
       moved with the triangle's mismatch.
     - high
     - trigen buffers the servo filter's mean of tri onto tri_cm, which is now the OTA's
       common-mode reference, so the integrators sit on the triangle's own centre. What is left
       is the follower's offset and the OTA's own CMFB offset. An integrating trim path in the
       CMFB divides the fold currents' mismatch by its gain, so only the trim pair's offset is
       left (1.9 mV sigma on the extracted layout, doc/failures.md, ota).
     - Row ``centre_offset`` (30 samples at tt, at most 3.6 mV) on ``benches/centre.sp``;
       ``make centre-samples`` runs the power bench at ss on the two samples of seed 3 whose
       triangle mean lay furthest from VREF (doc/crossings.md).
   * - R19
     - Tone records began 5 us after the tone started from zero, inside the loop's settling, so
       THD read 0.17 to 0.40 % against 0.07 % on a record that waited 20 us.
     - medium
     - ``torrentmeas.bench`` finds the tone's start in the input and starts each tone record 25 us
       after it (or 10 us after hand-over, if later).
     - ``tests/test_bench.py`` and ``tests/test_waveform.py``; pout_thd and the tone rows print
       record_start_us.
   * - R20
     - The OTA's input pair ended its diffusion in Minp fingers on both sides, and the CMFB pair in
       the same way, a systematic offset that extraction cannot show.
     - medium
     - The input pair is drawn as ABBAAB and BAABBA and the CMFB pair as AABB and BBAA, so each
       device has the same edge fingers and the same outer drain junctions, with the common
       centroid kept (doc/ota_layout.md).
     - ``make core``: DRC, LVS and ota_pm_extracted; the planted pair-gate fault still fails LVS.
   * - R21
     - signoff labels every row of the models configuration "on the schematic", although the
       OTA's netlist in every channel run is Magic's extraction.
     - low
     - The README says which netlist each row simulated, and how to see it.
     - README.
   * - R22
     - ctrl sampled the asynchronous comparator outputs straight into sel, which drives the pwm mux
       and hold.
     - medium
     - A run with a full-scale tone from en put a comparator edge 0.02 ns from the sampling clock
       edge, so the agreement is now sampled into a flop of its own and taken by sel one vertex
       later.
     - ``startup`` prints the margin at zero input (sample_margin_ns); the full-scale run is in
       doc/failures.md, ctrl.
   * - R23
     - The channel plot came from an old run, R6 and R8 cited rows and records that had changed,
       the VDDA-good threshold was given as 1.3 V, the efficiency deck delivered 15.9 mW and a
       clamp comment named a blocked path that junctions conduct.
     - low
     - Each is corrected. The VDDA-good threshold (1.09 to 1.52 V over the crossings) is left
       without hysteresis, because below 1.71 V VDDA is outside its range and the low sides are
       held on whenever run is low, so a sensor that chatters there changes no output.
     - README, doc/design_review.rst, ``benches/efficiency.sp`` and ``spice/loopnet.spice``.
   * - R24
     - The model's THD depends most on a parameter that no row of the plan budgets, the OTA's
       bandwidth. With every other parameter ideal, a single-pole OTA of 20.7 MHz (the typical
       corner's fit) gives -76.3 dB at 1 kHz and 16 mW, 100 MHz gives -85.6 dB and 1 GHz the
       floor of -100.6 dB, while the OTA's DC gain alone moves nothing. The typical corner reads
       -72.9 dB in all, against -84.6 dB for the comparators alone and -82.6 dB for the bridge's
       edge error alone, and THD grows with the square of the signal frequency (-67.9 dB at 2 kHz).
     - medium
     - None in the circuit yet; the margin to the -70 dB row is 1.1 dB at ss, where the OTA's
       bandwidth is lowest (18.1 MHz). In the budget the OTA's bandwidth is the largest share.
     - Rows ``thd`` and ``thd_stretch``; ``make budget`` and ``make thd-long`` (doc/model-results.md).
   * - R25
     - The planted faults left two parts unguarded: a slip in the feedback network moves no
       transistor row at 4 kHz, and a hand-over that stops waiting for agreement shows only with
       a signal present during mute.
     - medium
     - ``tests/faults/feedback_resistor_length.patch`` (one feedback unit 4835 um long for 4385)
       must fail ``psrr_nominal``, the drawn network's PSRR at tt (29.7 dB against 65);
       ``tests/faults/handover_no_agree.patch`` must fail ``logic_bench``, whose sequence keeps a
       full-scale tone present through mute.
     - The two [[fault]] entries of ``signoff/torrent_bridge.toml``.

