=============
Design review
=============

The block is a two-way Doherty power stage for 28 GHz on SG13G2. Each path
ends in a differential stack of npn13G2, every base is fed from a replica bias
loop on VDD, and a transformer combiner forms the balun to the 50 ohm output.
The upper device of each stack must stay under 1.4 V (BVCEO minimum, SG13G2
Process Specification, Bipolar Parameters). That limit ties the stack height,
the base capacitors, VCC and R_opt together, and they are chosen at the
wcs, 125 C and the bcs, -40 C corners.

The design review read the architecture before anything was built. Its cases
were worked with small ngspice decks of a stand-in half cell (four npn13G2 of
Nx = 10 in each position, ideal passives). The numbers below belong to that
stand-in, not to our cells. So far the main and auxiliary power cells
``pa_cell`` and ``aux_cell`` and the first ``doherty28_core`` that holds
both exist, as generated schematics and generated layouts that pass DRC, LVS
and PEX in the sign-off run of CI. Many covering tests are therefore not
built yet.
For each one we name the step of the architecture that adds it and the key of
its open row in the pending list.

Findings of the design review
=============================

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 22 17 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - O1
     - At 5 dB compression the lower bases draw 0.45 mA per half at typical
       and 1.2 mA at wcs and 125 C, and 500 ohm from a 2.5 mA reference lets
       them sag 0.07 V and 0.14 V. Half-cell Psat falls from 11.3 to 10.0 dBm
       and from 10.5 to 8.7 dBm.
     - High
     - Every base is fed at a differential virtual ground from a replica loop
       with an sg13_lv_pmos pass device on VDD, sized for the base current at
       wcs and 125 C. Load-pull runs with this bias.
     - Bias-node droop and feed current at Psat drive in ``cw28``. Load-pull
       with the real bias network.
     - The loop is drawn in ``pa_cell`` (PMOS pass device on VDD at the
       lower-base virtual ground, NMOS/PMOS amplifier with a Miller
       capacitor, npn13G2 reference diode fed through rppd). The bench
       ``bias`` runs at every corner of the sign-off run and holds two goals,
       a phase margin of at least 45 degrees at rest and under 3 mA of added
       load, and a source capability above the base current at Psat drive
       at wcs_ss_hot. The bench ``droop`` prints the DC drop of every base
       node and the feed current at Psat drive at typical, wcs_ss_hot and
       bcs_ff_cold. The upper bases take their bias from the VCAS2 port
       through rppd, and the source behind that port is not chosen yet
       (``pa_cell:upper_base_feed``). The ``cw28`` figures come with the output stage
       (``bench:cw28``), the load-pull with the power-cell closure study
       (``sizing:loadpull``).
   * - O2
     - The best typical point under 1.4 V gave 12.6 dBm per half but 1.505 V
       at bcs and -40 C. A 110 fF upper-base capacitor held 1.36 V there and
       left 10.8 dBm at wcs and 125 C, about 14.8 dBm for the block before
       losses.
     - High
     - Stack height, base capacitors, VCC and R_opt are chosen at wcs and
       125 C for Psat and at bcs and -40 C for stress. The closure study
       compares the two-device stack, a third stacked device at a higher VCC
       and an upper-base rail above VCC before the combiner is sized. The
       optuna study names these corners and takes stress as a constraint.
     - The power-cell closure study with its per-corner table. The psat and
       vce_stress rows at every corner.
     - Built: the power-cell closure study (``doc/power_cell.md``), a
       load-pull of the extracted cell and of five options at all nine
       corners. No stack of 2 passes the stress screen. A stack of 3 at
       VCC 1.8 V into 35 ohm does, with 14.20 dBm a cell at wcs_ff_hot
       (0.71 dB of block margin) and 1.387 V of peak Vce, as schematic
       figures; it is chosen, and the layout generator must draw it
       (``pa_cell:stack3_layout``). The rows on the whole core stay open
       (``doherty28:spec:psat``, ``doherty28:spec:vce_stress``) and the
       optuna study (``sizing:optimize``).
   * - O3
     - A conjugate-matched half cell into 15 ohm gave 15.1 dB at typical,
       9.6 dB at wcs and 125 C with constant bias (11.1 dB with PTAT) and
       19.8 dB at bcs and -40 C. Two such stages turn 18 dB at typical into
       7 to 10 dB at the hot corner.
     - High
     - Class-AB stages take a PTAT current, the typical target is 23 dB, and
       a pre-driver ahead of the split is planned. K and mu are held at bcs
       and -40 C, where the gain is about 14 dB higher.
     - Stage gain at wcs and 125 C from the power-cell bench. The gain,
       k_factor and mu_factor rows at every corner.
     - Not built yet. The ``pa_cell`` reference is fed from VDD through rppd
       and is not PTAT yet (``pa_cell:ptat``). The stage gain of ``pa_cell``
       comes with the power-cell closure study (``pa_cell:stage_gain``). The
       rows come with the drivers, interstage and
       splitter step and its ``sp`` bench (``cell:driver``, ``bench:sp``,
       ``doherty28:spec:gain``, ``doherty28:spec:k_factor``,
       ``doherty28:spec:mu_factor``).
   * - O4
     - With the centre-tapped primary modelled as two coupled 190 pH halves
       (k = 0.7), the upper device's peak Vce at bcs and -40 C rose from
       1.41 V with an ideal 2f0 short to 1.50 V, and to 1.54 V with 30 pH more
       in the tap lead.
     - Medium
     - Load-pull uses the combiner's common-mode termination. The transformer
       model splits every centre-tapped winding into two coupled halves with
       the tap lead.
     - The load-pull stress screen with the modelled primary. The vce_stress
       row on the full block. The transformer model's halves and tap leads in
       ``tests/test_transformer.py``: the halves come from the converged
       filament sum of the drawn paths (``test_filament_sum_converges``,
       ``test_coupling_of_the_drawn_paths``), the primary alone as a T
       matches the same halves with a K element
       (``test_k_free_primary_matches_the_coupled_halves``), and the written
       subcircuit of the interstage, tapped on both windings, matches
       scikit-rf's solution of the same network
       (``test_ngspice_two_port_matches_scikit_rf``).
     - Built: the load-pull feeds the collectors through TF1's modelled
       primary with its tap lead and bypass (``doc/power_cell.md``), and
       its stress screen runs at all eight extreme corners at R and 2R. TF1's
       secondary and the combiner's common-mode termination come with the
       output stage (``sizing:loadpull_secondary``), and the row on the whole
       core with the core (``doherty28:spec:vce_stress``).
   * - O5
     - TopMetal2 and TopMetal1 (3800 and 3700 ppm/K) are 1.37 times as
       resistive at 125 C, and the passive chain loses about 0.9 dB more at
       the hot corners. RSTM2 can reach 14.5 against 11 mohm/sq.
     - Medium
     - The model computes resistance from rho(T). A robustness run repeats
       the limiting rows at maximum sheet resistance and with each k 0.05
       lower.
     - The transformer model's loss against a second cross-section of our
       own at 27 and 125 C (``test_loss_against_a_straight_cross_section``,
       ``test_loss_rises_with_temperature``), the written resistance against
       the cross-section at the simulator's temperature, 80 C included
       (``test_written_loss_follows_the_cross_section_with_temperature``) and
       the two knobs (``test_sheet_factor_and_coupling_offset``), all in
       ``tests/test_transformer.py``. The robustness run.
     - Model in place: resistance from rho(T) by a cross-section solution of
       both faces and edges, a sheet factor and a k offset
       (``doc/transformer.md``). The robustness run
       (``check:robustness``) needs the limiting rows and cannot run before
       the whole core is laid out.
   * - L1
     - With the upper base at VCC the mid-node DC falls from 0.75 V at 125 C
       to 0.59 V at -40 C, and the upper device peaked at 1.47 V at bcs and
       -40 C (1.41 V at VCC 1.40 V). A 0.15 pF base capacitor gave 1.24 V
       there but 10.5 dBm at wcs and 125 C.
     - High
     - As O2. Load-pull screens loads at the limiting corners at Psat drive,
       and the Psat budget is stated at wcs and 125 C.
     - As O2.
     - As O2. In the study the upper device of every stack of 2 exceeds
       1.4 V at the cold bcs corners at twice its load, up to 2.02 V.
   * - L2
     - An auxiliary reference of Nx = 1 at 6 uA through 1 kohm let the
       auxiliary base fall from 0.71 to 0.39 V at 0.6 V drive, and the cell
       gave -18 dBm and 2 mA against 12.3 dBm and 37 mA with a stiff class-C
       bias. The main reference sagged from 0.79 to 0.62 V, costing 2.9 dB.
     - High
     - As O1, with the class-C offset placed inside the auxiliary loop.
     - As O1, and the Doherty-action figures of ``cw28``.
     - The main loop is drawn in ``pa_cell`` and held by the benches
       ``bias`` and ``droop``, as in O1. ``aux_cell`` holds its lower bases
       one rppd offset under a low-density reference inside its own loop,
       and the benches ``bias_aux`` and ``droop_aux`` hold its phase margin
       and its source capability against the base current at Psat drive
       (2.80 mA against 3.38 mA at wcs_ss_hot, ``doc/aux_cell.md``). Its
       VBIAS still falls 18 mV under drive (``aux_cell:droop``). The
       Doherty-action figures come with ``cw28`` (``bench:cw28``,
       ``check:doherty_action``).
   * - L3
     - At its class-C rest point the auxiliary cell's output resistance stayed
       positive from 1 to 300 GHz. Conducting at 5 mA per half it was
       negative from about 35 to 90 GHz, down to -7.5 ohm at typical and
       -22 ohm at bcs and -40 C near 60 GHz.
     - High
     - Own checks hold each cell at class-AB bias in the combiner model,
       stable from 1 to 150 GHz. The ``sp`` bench runs again with the
       auxiliary cell biased on. ``cw28`` fails any non-harmonic output line
       above -40 dBc at Psat drive.
     - Those three checks, as ``[[goal]]`` entries or tests with the benches
       that produce them.
     - Not built yet. The stability and spurious checks come with the output
       stage and ``cw28`` (``check:stability_150g``, ``check:spurious``), the
       second ``sp`` run with the drivers, interstage and splitter step
       (``check:sp_aux_on``).
   * - L4
     - With Psat read at 5 dB compression, a stand-in without any Doherty
       action scored 1.75 at typical, 1.71 and 1.49 on the back-off ratio, so
       the class-AB auxiliary fault could not fail.
     - High
     - The locked definition takes Psat at the peak of collector efficiency
       near saturation, where the same stand-in scored 1.08, 1.10 and 1.07.
       The Doherty-action figure is a second target of the fault.
     - The class-AB auxiliary fault at every corner once ``cw28`` exists. The
       Doherty-action goal.
     - The locked limits take Psat at the efficiency peak. The fault and the
       goal are not built yet and come with the auxiliary cell and ``cw28``
       in the output-stage step (``fault:aux_class_ab``,
       ``check:doherty_action``). The current law that the goal will hold
       the cells to is tested code: ``tests/test_relations.py`` keeps it
       continuous at the break point with i_main + i_aux = 2 at full drive,
       and ``tests/test_combiner_check.py`` finds the relations' main and
       auxiliary loads in an ngspice run of the ideal combiner. Neither
       covers the finding itself.
   * - L5
     - The stand-in expanded 4.4 dB at typical, and its 5 dB compression point
       needed 1.03 V of drive against 0.62 V from peak gain. A sweep ending
       at 1.2 V missed it at bcs and 125 C.
     - Medium
     - The lock names each reference. Psat is read at the efficiency peak,
       P1dB is the first fall 1 dB below small-signal gain after any
       expansion, and the expansion is printed. A sweep that does not reach
       every point it reports fails the run.
     - Tests of the ``cw28`` post script with a sweep that stops short, which
       must fail.
     - Not built yet. The post script and its tests come with the output
       stage and ``cw28`` (``bench:cw28``, ``doherty28:spec:p1db``).
   * - B1
     - Eight npn13G2 took 1.3 s per drive point and 56 took 9.2 s. The
       first plan's 960 points came to 56 to 74 minutes on 2 cores before DRC, LVS
       and extraction.
     - High
     - At most 10 points per sweep by a bracketing search and a 0.5 ps step
       (9.2 s fell to 5.6 s), about 650 points in all. Seconds per point are
       measured on the extracted core, and CI prints its wall time.
     - The wall time of each CI run in its log. A count of drive points
       printed by each bench.
     - CI prints its own wall time at the end of its log. The counts come
       with each bench (``bench:cw28``, ``bench:cw37``, ``bench:mc``). Seconds per point wait for the whole
       core laid out (``cell:doherty28_core``). Cases 1 and 3 below change
       the count.
   * - B2
     - Pout/Pin of the stand-in into 15 ohm fell from 11.1 dB at typical to
       7.0 dB at wcs and 125 C (9.0 dB with a PTAT-like current), and the hot
       top metal adds about 1 dB of loss. The lineup came to 8.6 to 12.6 dB.
     - High
     - As O3.
     - As O3.
     - As O3. The ``pa_cell`` reference is not PTAT yet (``pa_cell:ptat``).
   * - B3
     - The stand-in's Psat at 5 dB compression fell from 12.0 dBm at typical
       to 9.0 dBm at wcs and 125 C (8.4 dBm at VCC 1.4 V), because the
       collector never fell below 0.95 V. The planned 17 dBm became 13.0 to
       13.5 dBm.
     - High
     - As O2, with R_opt also taken at wcs and 125 C, a Psat line for each
       corner, and the metal temperature coefficient in the model.
     - As O2.
     - As O2. R_opt is taken at wcs_ss_hot as well as typical (35 ohm at
       both for the chosen stack of 3), and the study prints Psat at every
       corner with the block's budget.
   * - B4
     - With 300 fF on the upper base the upper device peaked at 1.49 V at bcs
       and -40 C and VCC 1.45 V, and at 1.65 V into 30 ohm (2 R_opt) at
       typical. 200 fF held 1.30 V at the cold corner but cost 0.9 dB at
       typical.
     - High
     - As O2. A load-pull load counts only if the cell also meets the stress
       rows at twice that load.
     - As O2, and the load-pull stress screen at 2 R_opt.
     - As O2. The study's screen counts a load only with its double; every
       stack of 2 fails at 2R (``doc/power_cell.md``, Options).
   * - B5
     - At Psat drive the peak collector current was 2.3 mA per 0.07 x 0.9 um2
       stripe at typical and 3.1 mA at bcs and -40 C, at a Vce of 0.24 to
       0.30 V. The model is stated valid below 3 mA per Nx and from 0.4 to
       2.0 V.
     - Medium
     - Cells are sized so that the peak current stays inside the model's
       range at every corner. ``cw28`` prints peak and mean current per
       stripe for every HBT.
     - An own goal on the peak current per stripe.
     - The study prints the peak current per stripe of one device of each
       level: the chosen stack of 3 reaches 3.05 mA and the drawn stack of 2
       up to 3.28 mA, over the model's 3 mA. The goal comes with ``cw28``
       (``check:stripe_current``).

Cases from the second review
============================

A second review read the architecture alone, with nothing simulated, and found
three more cases. Each rule below is held in the plan because the parts it
governs are not built. Cases 1 and 3 add simulated time and drive points, and
the compute budget of B1 must be recounted with them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 35 28

   * - Case
     - Failing case
     - Rule
     - Status
   * - 1
     - The 0.6 ns transients end before the bias loops respond, so large-signal
       rows can pass falsely. A 1 mA shortfall into 50 pF drops the base
       12 mV in 0.6 ns but about 200 mV in 10 ns.
     - ``cw28`` iterates the bias-node starting voltages until their cycle
       averages stop drifting, and fails a point that is still drifting. The
       compute budget is recounted with the iterations.
     - The settling module holds the rule and the droop bench uses it.
       ``cw28`` comes in the output-stage step (``review:bias_settling``).
   * - 2
     - A reversed transformer winding in the whole block passes LVS and every
       row, because LVS sees a winding as a metal link and the rows use
       separate transformer models.
     - The winding check always runs on ``doherty28``. It traces each winding
       end to its core port and compares the drawn sense with the model's,
       and it is tested with one swapped secondary.
     - Partly built. ``rules/winding.py`` checks each coil's own layout
       (both windings joined, apart from each other, taps at the middle),
       with ``tests/test_winding.py`` and the faults ``winding_short`` and
       ``winding_open``. The trace to the core ports and the drawn sense come
       with the whole block with transformers (``review:winding_sense``,
       ``check:winding``).
   * - 3
     - A bracketing search can miss the first 1 dB gain drop of a Doherty
       stage whose gain dips and recovers. With -1.2 dB at 10.5 dBm and
       -0.7 dB at 12 dBm, the search reports a P1dB of 14 dBm.
     - ``cw28`` and ``mc`` scan the gain upward from small signal in output
       steps of at most 1 dB, then refine the first crossing. The drive
       points are recounted.
     - Not built yet. It comes with ``cw28`` in the output-stage step and ``mc``
       in the mismatch step (``review:p1db_scan``, ``bench:mc``).

Findings after the first landing
================================

These came from runs on the landed ``pa_cell`` schematic with ideal passives
around it, and they changed the scope of the closure study and of the
stability checks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 20 13 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - At wcs, ss and 125 C, at the drive of peak collector efficiency into
       25 to 50 ohm, the lower device's peak Vce exceeded 1.4 V while the
       upper device stayed well under it.
     - High
     - The load-pull counts a load only where every device meets the stress
       rows at both limiting corners, each at its own Psat drive, with VCC
       swept.
     - The closure study's table of the peak Vce of each level at each
       corner. The vce_stress row at every corner.
     - Built (``doc/power_cell.md``). The lower device limits at the hot
       corners: up to 1.55 V at bcs_ff_hot with the rail above VCC, and
       1.369 V for the chosen stack of 3 into 60 ohm. The row on the whole
       core stays open (``doherty28:spec:vce_stress``).
   * - F2
     - With each collector fed from VCC through its own 5 nH inductor the
       cell oscillated near 5 GHz in common mode, up to 3.3 V peak to peak.
       With the halves coupled at k = 0.99 nothing oscillated.
     - High
     - Every bench feeds the collectors through the modelled centre-tapped
       winding with its tap lead and bypass, and the stability check covers
       the common mode at every drive level.
     - The stability goal of each cell in both modes. The load-pull, which
       uses the transformer model's centre-tapped winding.
     - Built for the load-pull: every drive level of the 564 sweeps of the
       study was searched for lines that are not harmonics of the drive in
       differential and common mode, and none exceeded -59.9 dBc. The record
       is 0.39 ns long (``miss:loadpull_record``). The check from 1 to
       150 GHz comes with the combiner model (``check:stability_150g``).

Findings on the cost of settled drive points
=============================================

These came from runs on the extracted ``pa_cell`` of the clean-clone CI at
commit d674f7b, with the droop bench's own deck and decks derived from it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Finding
     - Failing case
     - Fix
     - Status
   * - F3, S1, S2
     - A drive point settled from rest cost 24 simulated ns, about 240 CPU s,
       and the core's large-signal runs need about 870 points at 5 CPU s. A
       DC warm start cannot reach the driven bias state.
     - One settling module for every large-signal bench. A sweep is one run
       whose points continue from each other, with the bias loop and each
       HBT's temperature held and iterated to the CW steady state.
     - ``doherty/settle.py``, used by the droop bench. A point takes 1.96
       simulated ns and 3.1 to 6.8 CPU s on ``pa_cell``, with the MOS fingers
       of the extracted netlist merged by ``doherty/reduce.py``. The aim of
       0.5 ns is not reached, and the projection to the core misses the
       2-core budget (``sizing:settle_cost``).
   * - F4, S4
     - Two 1 ns windows within 0.5 mV passed points whose base nodes were
       still about 3 mV from their final values, and a slope limit passes a
       damped pair at its peak.
     - A fit of a fixed set of modes, the thermal constant from the model
       card and the loop's pair from the bias bench's loop gain, bounds what
       is left.
     - At Psat drive the droop bench releases every hold and fits 20 ns of
       free run, and every bias node must be within 0.5 mV of its
       quasi-static value. Tests of a drift just past the bound, a pair read
       at its peak and two opposing modes are in ``tests/test_settle.py``.
   * - S3
     - A 40 ns run from rest is not a settled reference at wcs_ss_hot.
     - The reference starts warm and runs until its own fitted error is
       under 0.05 mV.
     - ``make droop-reference``, outside CI, at typical, wcs_ss_hot and
       bcs_ff_cold. The comparison is in ``doc/pa_cell.md`` (Reference).
   * - S5
     - A temperature started from DC power starts every HBT about 4 K hot.
     - Each device's temperature comes from its dissipated power, DC in less
       RF out.
     - The module holds each thermal node and sets it to rth times the power
       the device dissipates in the window before, heat still going into cth
       included.

Findings on the transformer model
=================================

These came from the review's own calculations on TF1 as drawn then
(stacked, 245.78 um, 10.5 um): a converged filament sum, a solution of the
current in the strip cross-section at 28 GHz and ngspice runs of the written
model. The model was repaired and every coil resized to its target; the
figures below are from ``doherty/transformer.py`` and ``doc/transformer.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - Finding
     - Failing case
     - Covered by
     - Status
   * - T1
     - The closed loop is about 575 pH; the current-sheet form gave 623 pH,
       and the model's own sum agreed only through an 8-point rule that
       overstated close parallel filaments.
     - ``test_closed_loop_of_tf1_is_575_ph_by_form_and_filament_sum``,
       ``test_form_agrees_with_filament_sum_on_every_coil``,
       ``test_filament_sum_converges``,
       ``test_inductance_falls_with_frequency``
     - Built. The loop form for one turn gives 572.3 pH and the converged
       sum 575.5 pH; L is given at 28 GHz, 4.6 % under DC for TF1 as
       drawn then. Every coil resized; TF1 and TF2 are now 263.92 um at
       8.5 um.
   * - T2
     - The one-face skin form gave 4.55 ohm for TF1's primary at 28 GHz
       against about 2.5 ohm alone and 2.9 ohm in transformer operation.
     - ``test_loss_against_a_straight_cross_section``,
       ``test_loss_of_tf1_primary_against_the_review``
     - Built. A cross-section solution on coaxial rings gives 2.52 and
       2.79 ohm; a straight cross-section of the test agrees within 1 %.
   * - T3
     - The drawn paths couple at k = 0.776, not the stated 0.75.
     - ``test_coupling_of_the_drawn_paths``
     - Built. k comes from the sum of each drawn geometry: 0.776 at DC and
       0.790 at 28 GHz for TF1 as drawn then, 0.781 for TF1 now
       (``sizing:tf2_coupling``).
   * - T4
     - The capacitance between the windings, lumped at four points, made
       TF1's primary read 635 + j714 ohm at 28 GHz with the secondary open.
     - ``test_two_port_converges_in_the_section_count``,
       ``test_lumping_at_few_points_is_far_from_the_ladder``
     - Built. A ladder of 8 coupled sections a winding; 16 move the
       two-port by under 0.5 %. With the secondary open the coil still
       resonates near 23 and 34 GHz, a quarter-wave mode of the drawn
       secondary that the output stage must size around
       (``sizing:combiner_parasitics``).
   * - T5
     - The primary's substrate capacitance (27.7 fF) was counted through the
       secondary that shields it.
     - ``test_substrate_capacitance_only_where_nothing_lies_below``
     - Built. Only unshielded length, with the fringe of Sakurai and
       Tamaru: 3.8 fF for TF1's primary as drawn then. The secondary's
       rises from 49.8 to 121.4 fF with its fringe.

Checks of the sizing tool
=========================

The architecture asks that each kind of figure which signoff does not simulate
again is compared once with a hand calculation or a second simulation. These
are the comparisons built so far.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Figure
     - Comparison
     - Test
   * - Combiner values for any alpha
     - A sympy derivation, equal to equations (11) to (24) of Hu, Wang and
       Wang at alpha = 1. An ngspice .ac run of the ideal transformer network
       and of the ideal three quarter-wave lines, with the cell currents of
       equation (1), gives the load-pull targets within 1e-3 at alpha = 0.8,
       1 and 1.25, with n1 unlike n2. A factor of 2, swapped ports and a
       conjugated offset each move a figure by more than 100 times that.
     - ``tests/test_combiner.py``, ``tests/test_combiner_check.py``, and the
       faults ``k2_swap`` and ``alpha_inverse`` of the sign-off run
   * - Droop figures of a settled drive point
     - The quasi-static point at Psat drive against a free run of 45 ns
       that starts from it and is fitted with the loop and thermal modes to
       an error under 0.05 mV, at typical, wcs_ss_hot and bcs_ff_cold. The
       bias nodes agree within 0.06 mV, the output power within 0.001 dB and
       the efficiency within 0.04 points, against tolerances of 0.5 mV, 0.05
       dB and 0.2 points.
     - ``make droop-reference``, outside CI, and the table in
       ``doc/pa_cell.md`` (Reference)
   * - Load-pull output power and efficiency
     - At 40 ohm in the reduced form, V^2/(2R) of the simulated fundamental
       against the mean power in the load resistor from its own current, and
       the efficiency against that power over the DC power. The ratio must
       lie between 0.95 and 1; a peak read as RMS or a swapped sign would
       put it at 2 or below 0.
     - The bench ``loadpull`` of the sign-off run, and
       ``test_the_fundamental_of_a_record_against_its_mean_power`` in
       ``tests/test_loadpull.py``
   * - Transformer inductance, coupling and loss
     - The one-turn loop form against a hand calculation and against the
       converged filament sum on every coil (3 %); the model's loss per
       length from its ring cross-section against a straight cross-section
       in the test (3 %, at 27 and 125 C), which puts the old one-face form
       over 1.4 times higher; the written ladder against scikit-rf (1e-4)
       and against itself at twice the sections (1 %).
     - ``tests/test_transformer.py`` (``doc/transformer.md``, Checks)
   * - The transformer's primary alone, with no K element
     - Its T form against the same halves with their K element, in
       differential and common mode at 28 and 56 GHz, within 1e-6.
     - ``test_k_free_primary_matches_the_coupled_halves`` in
       ``tests/test_transformer.py``
   * - Relations of Section II
     - Hand values and property tests of the current law, back-off and
       targets. The prototype's transformation ratios of Section II.B.1
       (2.42, 1.00 and 1.65). The closed form leaves the network between the
       break point and peak (1.215 against 1.00 at i_main = 0.583), as the
       combiner notes show in their section on the relations.
     - ``tests/test_relations.py``


Findings on the upper-base rails
================================

This came from the third review of the plan, finding F5, and the rail-source
study of ``doc/power_cell.md`` (Upper-base source).

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Finding
     - Failing case
     - Fix
     - Status
   * - F5
     - The level-3 bases sit at 2.05 V, above every port of the block, and
       every bench held VCAS2 and VCAS3 with ideal sources. Fed through their
       rppd, the upper bases fell 29 to 33 mV at wcs_ss_hot from rest to Psat
       drive, three times the droop rows.
     - A VCAS port at 2.5 V and, in each cell, a loop for each upper level
       that senses the mean of its bases and drives its rail through a
       sg13_lv_pmos pass device. A DC division from VCC alone was screened
       and fails both the stress and the Psat screen. Holding the bases
       raised the lower device's peak Vce to 1.435 V at the hot corners, so
       the targets went to 1.38 and 2.03 V.
     - ``benches/rail_source.py`` (``rail``, ``rail_aux``) holds the phase
       margin to 45 degrees at every corner, with a step-response reading at
       typical within 8 degrees, and every lv MOS and npn13G2 to its limits
       at rest. The droop rows run on the cell's own source and stay under
       0.5 mV. ``tests/test_rails.py``, ``tests/test_sweep.py`` (held rails)
       and ``tests/test_design.py`` (supply bounds) cover the pieces.
       Open: ``sizing:rail_targets``, ``miss:rail_free_run``.
   * - Supply order
     - With VCC off and VCAS up, the upper-base loops run out of range and
       source and stack devices exceed their ratings.
     - The README states the power-up order (pa_cell).
     - No bench runs a sequence.

