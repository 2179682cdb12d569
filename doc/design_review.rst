Design review findings
======================

The plan of allstagesizer went through two design reviews before design work, and the first landing was read again after it. The first hunted three kinds of failure (ordinary operation, limits and errors, budgets), and the second read the plan and the specification again. This table is the project's own record of every finding. It gives the case that failed, its severity, the fix or the reason for none, and the test or run that now covers it. Where the covering part is not built yet, the step of the plan's order of work that builds it is named, and a row of ``signoff/pending`` holds the item open.

Findings 1 to 11 come from the first review, as written up in its report. Findings 12 to 16 come from the second review, findings 17 to 21 from the review of the first landing, findings 22 to 25 from a review of the changed plan, and findings 26 to 30 from a review of the fifth step at the Vds row, the antenna switch, the views and the budgets. Rows W1 and W2 are findings of the project's own work, not of a review. Each of findings 12 to 21 was checked against the design as it now stands, with the shortest run that shows it where a run was possible.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Without a limiter, D1 reaches 1.5 V in reverse at 0.55 mW (tt), so +3 dBm cannot be absorbed within the stress rows.
     - high
     - Every rectifier has a limiter. ``dickson2`` has a 1 um shunt at VOUT with its gate at 0.60 of VOUT. It does not close the window yet (see 15).
     - The vds_peak and vgs_peak rows of ``signoff run`` at every corner and both loads. Both fail and are open in ``signoff/pending``. The sizer's window test comes with the search (plan step 3, ``sizer:search``).
   * - 2
     - Stress judged at 10 kOhm only. D1 sees 2.97 V already at -5.5 dBm into 100 kOhm.
     - high
     - The stress rows are locked at +3 dBm into both 10 and 100 kOhm.
     - Those rows in ``signoff run``. The worst figures occur at 100 kOhm (ss).
   * - 3
     - The sizer judged stress at the least stressed corners (ff), while ss and cold are worst.
     - medium
     - The sizer is to judge PCE and stress at ss and cold and leakage at ff and hot, and every row at all five corners.
     - ``signoff run`` judges every row at all five corners. The sizer test that picks the worst corner from unequal figures in both orders comes with the search (plan step 3, ``sizer:search``).
   * - 4
     - Stage capacitors at a tenth of their size cannot fail the PCE row, because the bench holds the absorbed power.
     - high
     - Planted anyway as the fault ``coupling_tenth``. The design is not weakened to catch it.
     - The fault entry. It escapes on ``dickson2``, listed in ``signoff/pending``. On the first sizes the worst PCE was 17.9 % with and without it (ff, where the source amplitude rose from 1.0 V to 1.7 V). On the sizes of the sizer it is 19.40 % with it against 18.26 % without (ff, 0.88 V to 1.50 V) in the 8-core CI run of 75f2845, and earlier sign-offs of the same sizes gave 19.41 %.
   * - 5
     - D2 with its gate on its source leaves a working doubler, and D4 on its source starves the block into a void run.
     - high
     - Four fault entries (D2 and D4, each for lvs and for the PCE row). The bench caps the amplitude and prints its figures at the last amplitude.
     - The fault entries: lvs catches both, and the PCE row catches D4 (at most 0.006 %). On the first sizes D2 escaped the PCE row (19.4 % against 17.9 %). On the sizes of the sizer, with the shunt at n1, the PCE row catches it (12.58 % at ff against 18.26 %). The bench test ``test_starved_block_stops_after_its_run_at_the_cap``.
   * - 6
     - The amplitude search printed figures under names that sign-off judges.
     - medium
     - Every value inside the search has a scratch name, and the figures are printed once after it.
     - ``test_each_figure_printed_once`` and the on_target rows.
   * - 7
     - A window-to-window settling test passed outputs that were still moving.
     - high
     - The remaining error is extrapolated from three equal windows, the period count follows Cout times (RLoad parallel Rout), and the settled rows hold every condition.
     - ``test_settling_of_rc_charge`` against a hand-calculated RC charge, ``test_ramp_is_not_settled``, ``test_swing_is_not_settled``, ``test_slow_block_is_not_settled_without_extension``, ``test_slower_block_prints_its_figures_unsettled`` and the settled rows.
   * - 8
     - Load sweeps at a fixed absorbed power cannot reach open circuit.
     - high
     - ``benches/sweep.sp`` is to drive RFIN from a 50 Ohm port at a fixed available power and print the absorbed power.
     - Not built. It comes with the variants and the trends (plan step 5, the ``trend:`` rows).
   * - 9
     - The models do not break down, so a sweep can report a device past its limit as good.
     - medium
     - Every sweep point is to print the peak Vds of every device and flag any above 1.5 V.
     - The rect bench prints the peaks of every device (``test_peaks_per_device``). The sweep and its flag come with plan step 5 (the ``trend:`` rows).
   * - 10
     - The CI budget did not close (60 bench runs of up to six transients on an R and C netlist).
     - high
     - The search starts from a stored amplitude taken on the extracted netlist, the run length follows the time constant, and the diodes are drawn in 4 fingers because Magic extracts every finger as a device.
     - The stage times that ``.ci/run`` prints and the measured times in doc/budget.md.
   * - 11
     - Nothing keeps the stage capacitors from shrinking to their floor, which raises the RFIN amplitude.
     - medium
     - The stage capacitors of ``dickson2`` are 16 times the capacitance of the diodes on their node (doc/hand_calculation.md). The sizer is to bound them at ten times.
     - The bound test comes with the search (plan step 3, ``sizer:search``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The antenna switch isolates the rectifier when the tag has no supply. A series ``sg13_lv_nmos`` with its gate at 0 V passes only what leaks through its off capacitance, so an empty tag never builds a supply.
     - high
     - The path from the antenna to RFIN must conduct with the supply and every control at 0 V, for example with no series device on that side.
     - Not built. The switch comes in plan step 6, with a start-up transient of antenna, ``spdt`` and ``dickson2`` from 0 V (``spdt:startup``).
   * - 13
     - Judged by ``.ac`` alone, the switch looks good, but at 1.2 V of amplitude its junctions and its off device conduct and clamp the antenna.
     - high
     - The switch is to be designed for that amplitude (isolated devices, biased bodies, stacked off devices) and judged by transient with ``dickson2`` connected at 0 and +3 dBm.
     - Not built (plan step 6, ``spdt:large_signal``).
   * - 14
     - A signed settling error passes an output that is far from settled but falling.
     - high
     - The bench prints the magnitude of the extrapolated error, and a large failing value where the window differences do not shrink. This was so from the first version of the bench.
     - ``test_falling_output_reports_its_error_as_a_magnitude`` (a falling RC output against a hand calculation), ``test_ramp_is_not_settled`` and ``test_swing_is_not_settled``.
   * - 15
     - A limiter gated from VOUT clamps at a multiple of a threshold, which spreads between corners by more than the window that the PCE and stress rows leave.
     - high
     - Open for the Vds row. The sizer searched the shunt at n1, a stack at VOUT and the shunt at VOUT with every body on VSS, and no trial met PCE and the Vds row together. The committed sizes put the shunt at n1. After extraction they reach 18.26 % worst PCE with a peak Vds of 1.649 V and meet the Vgs row (1.649 V against 1.65 V), against 17.9 % and 2.10 V for the first sizes.
     - The Sizer guide ("Re-sizing dickson2"), studies/limiter_n1/results.md, and the vds_peak row, open in ``signoff/pending`` as out of reach.
   * - 16
     - The Verilog-A model fitted at fixed available power from a 50 Ohm port is at least 6 dB off the specification's absorbed-power scale.
     - medium
     - The model is to take the absorbed power that the sweep prints, up to +3 dBm, and name its input so, with one point compared against the rect bench at 0 dBm, 10 kOhm.
     - Not built (plan step 7, ``view:veriloga``).

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The bench named n1 to n3, D1 to D4 and ML1 by hand. A three-stage block gave no peak for D5 and D6, the shunt at n1 had VOUT read as its Vds, and the stack form had no node to probe.
     - high
     - ``benches/rect.sp`` is now a body that every block shares, and the generator types out each block's own lines (``benches/NAME/rect.sp``) from its element table: the ``.ic`` of every inner node, the nodes each transient restarts from, Cout and Rout, and the peaks of every MOS. The Vgs peak is the larger of peak abs(Vgs) and abs(Vgd).
     - ``test_kit_block_prints_every_peak`` (one stage, three stages and the shunt at n1 on the kit's models, each printing every peak of every MOS), ``test_three_stages_on_target_and_settled``, ``test_d1_peak_against_its_cathode`` (D1's peak against the peak of n1 from the same run's vector), ``test_peaks_of_shunt_at_n1`` (abs(Vgd) wins where n1 falls below VSS), and ``test_build_matches_committed_views``.
   * - 18
     - Every MOS ran with ``rfmode=0``, without the gate resistance and non-quasi-static network of the kit's RF model.
     - medium
     - The generator writes ``rfmode=1`` on every MOS but the sense stage and inverter of a driven limiter (row W1), and signoff carries each device's setting into the extracted netlist. The finger-count comparison was repeated under it (dickson2 first sizes, "Diodes").
     - ``test_schematic_has_every_device_once`` and the committed netlist. The sign-off run of ``.ci/run`` judges every row with it.
   * - 19
     - The bodies of D2 to D4 sit on VSS, so their body-referenced voltages pass the 1.6 V of the lv model card (2.06 V on D3 at tt, 0 dBm, 10 kOhm) and no figure showed it.
     - medium
     - The bench prints ``vsb_peak_v``, ``vdb_peak_v`` and ``vgb_peak_v`` of every MOS as the project's own figures. A diode can sit in an isolated p-well on its anode (``[diode] bodies``), drawn with the kit's ``isolbox`` and written with its model, with the n-well on the diode's cathode.
     - ``test_peaks_per_device`` and ``test_kit_block_prints_every_peak`` for the figures. ``test_isolated_wells``, ``test_isolated_diodes_sit_in_their_own_isolbox`` and the own check of the well ties (``tests/test_wells.py``) for the wells. signoff's LVS cannot judge an isolbox yet, which is open in ``signoff/pending`` (``isolbox:lvs``).
   * - 20
     - ``cout`` and ``rout`` were fixed in the deck, so a block with another output could run too short, and 23 study runs at 100 kOhm with the shunt at n1 ended void.
     - high
     - Cout and Rout come from the generated lines. A run that is on target but not settled runs once more from its own end state for a fixed count of periods before the figures are printed, and one that is still unsettled prints its figures and fails the settled rows.
     - ``test_slow_block_is_not_settled_without_extension``, ``test_slow_block_settles_within_the_extension``, ``test_slower_block_prints_its_figures_unsettled``, ``test_extension_starts_just_past_the_settle_limit``, ``test_run_length_of_a_generated_block`` and ``test_shunt_at_n1_on_target_and_settled``.
   * - 21
     - Bad inputs end in a traceback, limiter keys of another form were dropped, and some tests could not fail.
     - medium
     - Every bad input to ``allstagesizer build`` (a size of ``inf`` or ``nan``, a name that is not a string, a file that is not UTF-8, a folder, limiter keys of another form, unknown keys) ends with one line that names the file and the key, exit code 2 and no file written. The bench test that held with a 24.6 % power error now asserts what it means. Every limit of the design file, the bench's settings and the model has a case just inside and one just past it, and a missing, repeated or unparsed figure fails. The copies of the code that ran ngspice are replaced by one runner on spicelib (``allstagesizer/spice.py``), which raises an error naming the deck when a run crashes or times out.
     - ``test_refused_case_file`` (one case file under ``tests/cases`` for each bad input), ``test_refused_case_without_traceback``, ``test_limit_just_inside_is_taken`` and ``test_limit_just_past_is_refused`` in ``tests/test_design.py``. ``test_setting_just_past_a_limit_fails``, ``test_input_at_a_limit_is_taken``, ``test_slow_healthy_search_lands_within_ten_runs`` and ``test_refresh_refuses_garbled_figures`` in ``tests/test_bench.py``. ``test_characterisation_check_at_its_edge``, ``test_size_at_each_edge_of_the_table`` and ``test_garbled_table_fails`` in ``tests/test_model.py``. ``tests/test_spice.py`` for the runner.

Review of the budget, the fourth limiter attempt, the variants and the sweeps
-----------------------------------------------------------------------------

Findings 22 to 25 come from a review of the changed plan, from the budget of the sign-off to the load sweeps. Row W1 is the window of the limiter that the fourth attempt at the Vds row closed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The sizer's space lets each diode sit in an isolated p-well, which looks better on the schematic (15.5 % at ff and 1.48 V at ss against 1.649 V with bulk diodes). A study left free picks the wells for the fourth attempt or for ``dickson3``, and that block then fails lvs, because signoff refuses the ``isolbox``. The figures that chose the wells come from a model written for reverse bias only.
     - high
     - Every study of a block that is signed off holds every body on VSS while the ``isolbox`` rows of ``signoff/pending`` stand. Isolated wells stay a schematic study for the body-to-gate variant.
     - The ``--fix`` of each recorded study command in the Sizer guide, and ``test_isolated_well_is_refused_for_a_signed_off_block`` and ``test_isolated_well_is_written_for_a_block_without_sign_off`` in ``tests/test_sizing.py``.
   * - 23
     - A sweep table judged stale by file age. A clean clone gives every file the checkout time and CI rebuilds the netlists before the tests, so such a test fails on every landing, while a table made from an old checkout passes.
     - medium
     - Each sweep table records a digest of the design file, the committed netlist and the bench deck that made it, and a test computes them again.
     - ``test_committed_tables_are_current`` in ``tests/test_sweeps.py``, which extracts every block again and compares every digest, and ``test_changed_and_missing_files`` in ``tests/test_trends.py``, whose failing cases are a changed and a missing file.
   * - 24
     - The Vgs row passed by 1.4 mV (D3, whose Vgs peak is its Vds peak, 1.6486 V against 1.65 V), while the search took any landing within 0.5 % of 2 mW and the stress peak moves by roughly 6 mV across that band. A new start table could land the same block lower or higher and flip the row.
     - medium
     - At +3 dBm (``stress_dbm`` of the bench) the search takes only a landing at or above the target power, within its tolerance, and aims at the middle of that band. The on_target rows are unchanged.
     - ``test_stress_landing_stays_at_or_above_target`` and ``test_stress_landing_edges`` in ``tests/test_bench.py``, and the sign-off run of ``.ci/run``, which judges the Vgs row again on such landings. In the CI run of commit 2c22ed2 D3's peak landed 0.28 % above the target at 1.6496 V and met the Vgs row by 0.36 mV. It moves by about 3.8 mV for 1 % of power, so a landing above about +0.37 % would miss the row (Run times, "Run-to-run spread").
   * - 25
     - A fixed small count of transients cannot tell a starved fault from a slow healthy search. A cap of five would cut healthy searches that need six to ten runs, as 23 runs at 100 kOhm did after a change of sizes.
     - medium
     - A run is starved only when one transient at the amplitude cap absorbs less than the target, because absorbed power rises with amplitude. The search then stops and prints its figures, which fail the on_target row. Every other search keeps its ten runs and the extension of an unsettled run, and the start table holds a measured entry for every corner and condition. The D4 fault turned out not to be starved on the extracted block (9.3 mW at the 3 V cap at ff). Its runs were slow because its output decays from the pre-charge through the load and never read as settled, so every run now restarts from its nodes moved by the drift that their window means predict, and an unsettled landing is first run again for the usual length before the long extension.
     - ``test_starved_block_stops_after_its_run_at_the_cap`` and ``test_slow_healthy_search_lands_within_ten_runs`` in ``tests/test_bench.py``, and the fault ``d4_gate_on_source_pce`` in the sign-off run.
   * - W1
     - The Vds row missed after extraction (1.649 V on D3 at ss, +3 dBm, 100 kOhm) with every limiter whose gate is a fixed fraction of VOUT. At +3 dBm each diode blocks about Vout/2 plus a forward drop of 0.62 V (tt) to 0.66 V (ss), so Vout may reach 1.68 V at ss, while the PCE row needs 1.225 V at ff. Such a clamp needs most of a volt of Vout to go from 0.1 mA to 1 mA (1.216 V to 1.951 V for the shunt of trial 16 at tt), which no threshold fits at both corners.
     - high
     - The limiter form ``driven_n1`` drives the shunt at n1 through a sense stage and an inverter fed from n2, so that the shunt goes from 0.1 mA to 1 mA within about 0.08 V. Its threshold is one gate-source voltage near the zero-temperature-coefficient point over the divider ratio, which moves by 1.22 times between ff and ss against the 1.37 that the window allows. Trial 12 of its study meets every row at every corner after extraction. It was first kept out because its loop rings for about 200 ns and the bench then needed a lead of eight output time constants, and the fifth step committed it as ``dickson2``. Its runs then took that longer lead and restarted from the chain alone; since the fifth step they restart from every node and take a lead of three at +3 dBm into 10 kOhm alone. Its sense stage and inverter run without the kit's RF model, which collapsed ngspice's first time step on their small gates (the one exception to finding 18).
     - The hand calculation against ``benches/limiter_dc.sp`` at every corner (dickson2 first sizes, "The window and a driven shunt"), ``test_clamp_points_against_a_lone_shunt``, the design-file cases of the form in ``tests/test_design.py``, ``benches/corners.py`` on the schematic and the extracted netlist at every corner (Sizer, "Fourth attempt: a driven shunt at n1"), and the sign-off of ``dickson2`` as trial 12, in which the Vds row passes (Sizer, "Fifth step: the driven limiter's restart").

Review of the fifth step, the antenna switch, the views and the budgets
-----------------------------------------------------------------------

Findings 26 to 30 come from a review of the plan from the fifth step at the Vds row of ``dickson2`` to the budgets, with schematic runs of its own. Each is covered by a later issue, named here by its title, and its covering test or run is added to its row when that issue lands. Row W2 is the driven limiter's loop behind a 50 Ohm source, which no bench of the project drives.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The quick switch sizes (series 100 um, shunt 25 um, 10 kOhm gate resistors) with ``dickson2`` into 100 kOhm at 0 dBm available from 50 Ohm, every node and control at 0 V, left Vout at 0.95 mV (tt) and 0.07 mV (cold) after 3000 periods. The floating series gate follows ANT, so its abs(Vgs) and abs(Vgd) stay under 0.37 V. Pre-charged to 0.8 V the system held 0.68 V, so it is bistable, and a gate bias from VOUT has no gain at 0 V.
     - high
     - The series gate of the rectifier path is biased from the RF itself, for example by a small detector on ANT that charges it through its ``rppd``, with VOUT adding once it rises and SEL_RX overriding both. The start-up transient from 0 V runs on the schematic at the five corners and the crossings before the layout.
     - Not built. The schematic start-up runs come with "spdt: the series-shunt antenna switch, sized, laid out and signed off on its S-parameters", and the startup and settled_startup rows of ``spdt`` with "spdt with dickson2 attached: the start-up and large-signal rows, within the 2-core budget". Open as ``spdt:startup`` in ``signoff/pending``.
   * - 27
     - Trial 12 of ``dickson2_driven_limiter`` on the schematic at ss, 100 kOhm, with the amplitude stepped to 0.98 V, settled to 0.2 % in 1.5 to 2.2 output time constants at 1.491 V without compensation. With 0.5 pF or 2 pF on lg it took 6.6 to 7.2 and settled at 1.642 to 1.657 V, which brings D1 to the 1.5 V row. The loop senses VOUT, so the output pole is already inside it, and a capacitor on lg strips the RF that ML1's gate-drain capacitance couples from n1.
     - high
     - No pole is added to the sense stage or the inverter. A step bench on the extracted trial 12 at each corner finds whether the ringing comes from the loop or from the restart that leaves la, lg and ls to the initial solution. A restart cause is mended in the bench and a loop cause by a lower gain (ML3 or RB), and the clamp level at +3 dBm is printed beside trial 12's.
     - Landed with "dickson2's Vds row, fifth step: the driven limiter committed and signed off". ``benches/limiter_step.py`` with its hand-calculated case in ``tests/test_limiter_step.py``, run on the schematic and the extracted trial 12 at the five corners, 10 and 100 kOhm (Sizer guide, "Fifth step: the driven limiter's restart"). The restart caused most of the slow landings and is mended: every run restarts from la, lg and ls too. The extracted loop still rings; its gain was kept, because the lower-gain candidates lost PCE, and only +3 dBm into 10 kOhm takes a lead of three. The Vds row is met in ``signoff run`` (``SIGNOFF`` line in Run times).
   * - 28
     - The 2-core CI run of 50ef003 took 5618 s, leaving 1582 s (lane 1) and 1692 s (lane 2) before the 120 minutes after which a run does not land. The plan's 10 minutes on 8 cores for ``spdt`` are 4800 core-seconds, about 133 minutes in all, and a start-up run that waits out 0.2 % from 0 V at 100 kOhm needs about 4700 periods, 425 to 640 s a corner on the extracted netlists.
     - high
     - Budgets are kept in core-seconds against the 2-core lanes as well as in minutes on 8 cores. The start-up run settles by drift restarts once the path conducts, the stress runs start from a measured start table with both states in one run and at 100 kOhm only, and the tests run in parallel. Nothing lands that takes a 2-core ``.ci/run`` past 100 minutes.
     - The tests run with one worker a core (``make test``), timed on 8 and 2 cores in Run times, "Tests in parallel". With the driven ``dickson2`` the 8-core ``.ci/run`` of 9c887da took 4771 s, over its 60 minutes, and no 2-core run was made: by its core-seconds one would take about 3.8 hours (Run times, "The driven dickson2"). The faults of ``dickson2`` hold it up, and cutting them is left to "spdt with dickson2 attached", which closes the budget.
   * - 29
     - The plan's fallback kept trial 16 and named the Vds row out of reach with trial 12's figures, but trial 12 meets that row after extraction (1.441 V against 1.5 V at every corner). Only a row shown out of reach may stand at a release, so ``dickson2`` could never be released. The cost that kept trial 12 out came from a lead of eight output time constants on every run, faults included, where only ss, +3 dBm, 100 kOhm needed it.
     - high
     - If the ringing cannot be removed, trial 12 lands with the long lead on the runs at +3 dBm into 100 kOhm alone (about 440 core-seconds more), and the Vds row is never called out of reach while a recorded design meets it.
     - Landed with "dickson2's Vds row, fifth step". ``dickson2`` is trial 12, whose Vds row passes in ``signoff run signoff/dickson2.toml``; the lead of three is given to +3 dBm into 10 kOhm alone (``test_driven_block_takes_its_lead_at_the_stress_condition``), and ss, +3 dBm, 100 kOhm lands with the bench's lead of one. The timings on 8 and 2 cores are in Run times.
   * - 30
     - A 50 Ohm port at +3 dBm available has an open-circuit amplitude of 0.894 V, and absorbing 1 mW into 10 kOhm needs 0.938 V at tt on the extracted trial 16 (a schematic run at +3 dBm available into 10 kOhm absorbed 541 uW). Sweeps from -20 to +3 dBm available never reach 0 dBm absorbed at 10 kOhm, so a model that refuses points outside its fit refuses the comparison at the design point.
     - medium
     - The fit takes the 50 Ohm sweeps at available powers from -20 to +9 dBm and the rect bench's extracted runs at the conditions of the specification, and holds back every third load and the run at 0 dBm, 10 kOhm.
     - Not built. The held-back comparison at 0 dBm, 10 kOhm and the refusal past the stated range come with "A Verilog-A model of Vout(Pin, RLoad) for every rectifier, compiled by OpenVAF". Open as ``view:veriloga`` in ``signoff/pending``.
   * - W2
     - Behind 50 Ohm, the extracted ``dickson2``'s limiter oscillates at ss_cold and ss_bcs, +3 dBm, 100 kOhm; every bench drives RFIN from an ideal source.
     - medium
     - Documents state the settling for the ideal source alone.
     - Not rerun. ``corners:crossings``.
