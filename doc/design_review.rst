Design review
=============

The plan was reviewed before design work began. Each finding below is a case
that the plan failed, with its severity, the fix now in the design and the test
or run that shows the fix. A second reading of the plan, also without
simulation, gave cases A1 and A2. Findings 8 to 12 come from a reading of the
plan together with the first cut's netlists, decks and read waveforms.
Findings 13 to 16 come from a reading of the landed macro as a whole, 17
to 21 from a reading of the plan for the drawn periphery, the whole macro and
the later views, and 32 to 36 from a reading of the macro with its column
circuits drawn and of the plan for a leaner column. Findings 22 to 31 and 37
to 39 belong to steps not built yet (the production self-test and the early
sense) and are entered with them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Input latches transparent on CLK low pass the next address, data or
       WRITE about 0.4 ns after the fall at ss_hot, while the word line, WEN
       and the timer output are still high. The old row takes new data, SAE
       pulses in precharge, or a second word line fires.
     - high
     - Latches are transparent only while precharge is on, and precharge
       starts only once the far-end dummy word line, WEN and the timer output
       have fallen (a NOR with three series PMOS and two more stages,
       ``control``). Precharge and the word line never overlap.
     - ``read`` bench, second case: inputs move 0, 0.35 and 0.7 ns after the
       CLK fall and every row touched is read back (``readback_errors``). The
       bench prints ``precharge_gap_ps``, the gap between the far-end word
       line at 10% and the precharge gates at 10% of their swing, at both
       edges, held to 50 ps by the project's own row ``precharge_gap``.
   * - 2
     - The BIST compares a read at the edge where it is captured, so it sees
       the previous read, it never compares QB, and a BIST that never runs
       reports zero errors.
     - high
     - Q and QB are compared one full cycle after the capture edge, with one
       trailing cycle. Q must also hold the last read word through writes.
       ``bit_errors`` adds the compares that were due and not made, and is
       printed only once ``done`` is high.
     - ``bist`` bench on the whole macro (rows ``function_typical`` and
       ``bist_patterns``). The stuck-bit case and the logic fault come with
       the bench around the model, which is not built yet (listed in
       ``signoff/pending``).
   * - 3
     - Each check reads the word that it has just written, so a stuck address
       bit, a row selected twice or SAE firing only on writes all pass.
     - high
     - March in the same 64 cycles: write P(a) upwards, read P(a) and write
       ~P(a) upwards, read ~P(a) downwards.
     - ``rtl/bist.sv`` and the ``bist`` bench. The stuck address and doubled
       row cases need the model bench (pending).
   * - 4
     - Q before the timed read is the output latch's power-up state, so some
       columns never move, and the split follows a write that discharged the
       same bitline.
     - medium
     - Output latches start from ``.ic``. The read bench writes D far and ~D
       near, reads near, times far, then repeats with D and ~D swapped.
       ``access_ns`` is the latest of the 32 crossings and ``split_mv`` the
       smallest column at its SAE crossing.
     - ``read`` bench, every corner.
   * - 5
     - Bitcell sigma budgets below the kit's mismatch (write trip sigma about
       50 mV, read SNM sigma about 23 mV at near-minimum sizes) make the
       plan's target means fail the limits.
     - medium
     - Access device at 0.63 um (threshold sigma about 36 mV against 59 mV at
       0.42 um). The means are now far above the corrected targets.
     - Rows ``read_snm_*``, ``write_trip_*`` and ``hold_snm_*`` in CI. The
       200-sample confirmation is ``make bitcell200``, run once outside CI on
       2026-12-25 (9 minutes on two cores): read SNM 209.8 mV, write trip
       456.5 mV and hold SNM 284.0 mV, each mean less four sigma, against
       80, 250 and 100 mV.
   * - 6
     - A BIST run of about 700 ns takes 25 to 30 minutes on one thread,
       against signoff's 30-minute default.
     - high
     - The macro decks use KLU and a 0.5 ns step limit, which took a 45 ns
       stretch of the read deck from 164 s to 55 s. Decks save only the nodes
       they measure. The bist bench's minutes are set from a timed ss_hot
       run. Both circuit faults rerun the read deck at one corner.
     - Timed ``bist`` run at ss_hot and the CI wall time, both in the README.
   * - 7
     - Verilator is two-state, so a Q between the bridge thresholds keeps its
       last value, and default bridge delays and output levels shift and
       weaken the BIST's edges.
     - medium
     - Every Q and QB goes through two single-threshold bridges at 10% and
       90% of VDD, which must agree. Bridges and d_cosim have 10 ps delays,
       DACs 100 ps ramps and ``out_high`` at VDD.
     - ``bist`` bench deck.
   * - A1
     - No bench moves an input near the CLK rise. A latch that closes up to
       0.5 ns after the rise at ss_hot lets an input changed 0.35 ns after the
       rise (within the 0.3 ns hold) write the wrong word, and both benches
       pass.
     - high
     - The latch enable falls three gate stages after the CLK pin, directly
       from the clock rather than from the precharge driver.
     - ``read`` bench, second case: A, D and WRITE also move 0.5 ns before
       and 0.3 ns after the CLK rise, at every corner. ``access_ns`` and the
       other figures are printed only when every word reads back right.
   * - A2
     - The model agreement row has only an upper limit, so a model that is
       29% too fast passes.
     - medium
     - ``access_error_pct`` is the magnitude of the difference over the
       transistor access time.
     - ``tests/test_model_bench.py``: a model 18% too fast and one 17% too
       slow both fail the 15% bar, and missing, garbled, truncated or absent
       block results fail with a message that names them. Row
       ``model_agreement`` at every corner in CI.
   * - 8
     - On the schematic at ss_hot the split passes 150 mV about 0.1 ns
       after the far-end word line, but SAE came 0.42 ns after it through two
       tracking stages and a NAND2 driver. A smaller split was never at risk,
       and the timer alone could give back only about 0.1 ns.
     - high
     - One tracking stage is kept. The read flag gates that stage, so SAE is
       a plain two-inverter buffer. The CLK-rise path to the end of
       precharge, the word-line driver and the output latch were sped up,
       with no margin eased. Read access at ss_hot on the extracted core went
       from 1.78 to 1.36 ns (``doc/notes/read_access.md``).
     - ``read`` bench at every corner on the extracted core in CI
       (``read_access``, ``sense_split``, ``read_readback``,
       ``precharge_gap``), which also prints ``kickback_mv``, ``wl_ns`` and
       ``sae_ns``.
   * - 9
     - Extracted capacitors hold only the wiring (4.5 fF on a bitline), so a
       split taken from them is several times too large, and a Pelgrom sigma
       of the input pair alone is about half the measured offset sigma.
     - medium
     - The model takes the bitline slew from one extracted column with its
       precharge devices, write driver and sense amplifier, and the sigma
       from the input pair and the latch NMOS pair, checked once against the
       offset row.
     - ``model`` bench at every corner in CI: the slew comes from
       ``benches/model/bitline_slew.sp`` on the extracted core with column
       0's write driver and sense amplifier, and its split is recorded beside
       the transistors' split (``doc/notes/model.md``). The Pelgrom estimate
       over both pairs is 7.78 mV against 6.81 to 7.92 mV in the offset row,
       checked once and recorded in ``doc/notes/model.md``.
   * - 10
     - A slip inside a block moves the model and the transistors alike, so
       ``model_agreement`` cannot catch a circuit fault that slows access to
       3 ns.
     - medium
     - The model bench prints its own access time, held by a project row at
       ss_hot to 2.05 ns, and the model-moving fault is aimed at that row.
     - Row ``model_access`` at ss_hot in CI, and the fault
       ``sae_driver_long_channel`` (the SAE driver PMOS at 1.5 um length)
       aimed at it. On a copy with the slip the model's access was 2.664 ns
       and the read bench met every row at ss_hot (2.596 ns, readback errors
       0); a tenth of the driver's width was not caught (1.960 ns), because
       this driver is 14 um wide (``doc/notes/model.md``).
   * - 11
     - With P(a) = {a, ~a, a, ~a}, ~P(a) equals P(~a), so a write to word 2
       that also lands on word 13 passes the whole march.
     - medium
     - P(a) = {a, ~a, a, 4'b0101}.
     - ``bist_rtl`` bench in CI, case doubled_row: a write to word 2 also
       lands on word 13, and the BIST counts 16 wrong bits. On a copy with
       the old pattern the same case counted 0 (``doc/notes/bist_views.md``).
       The transistor BIST reruns at every corner in CI with the new
       pattern.
   * - 12
     - A bench around the model with no corner cannot read the model
       bench's block results, because benches share none.
     - medium
     - ``bist_rtl`` runs at tt with the model's blocks in its ``cell`` and
       makes its own block runs.
     - ``bist_rtl`` at tt in CI, whose command runs
       ``benches/model/blocks.py`` in its own run folder before the BIST;
       the logic fault ``bist_ignores_qb`` is caught by it.
   * - 13
     - The far-end dummy word line carried 16 access gates where a real word
       line carries 32, so it fell sooner than wl15, and the precharge gap
       and the timer's start were taken from a lighter line.
     - medium
     - The dummy carries 32 access gates, 16 beside a high and 16 beside a
       low storage node, and the extracted wire of a word line
       (``row_decoder``). The read bench measures CLK to word line and the
       precharge gap on wl15 of the extracted core as well as on the dummy,
       and the smaller gap is the figure.
     - ``read`` bench at every corner in CI: row ``precharge_gap`` and the
       figures ``wl_ns`` (dummy) and ``wl15_ns``. In the CI run the dummy
       reaches 50% 5 to 8 ps after wl15 at every corner and the gap is 110
       ps at ff_cold, the least (``doc/notes/sense_timer.md``).
   * - 14
     - The tracking node of the sense timer carried a few fF, so the stage
       followed logic delay (within 3% of CLK to word line, normalised to tt)
       and not the cell's bitline slew.
     - medium
     - The tracking node carries a replica bitline of 16 off access devices,
       so its discharge through the access-sized and pull-down-sized series
       pair sets the stage's delay (``sense_timer``).
     - ``model`` bench at every corner in CI prints ``timer_stage_ns``,
       ``wl_to_sae_ns`` and ``bitline_slew_mv_per_ns``; the tracking table in
       the datasheet is normalised to tt from the CI run.
   * - 15
     - The amplifier's kick leaves the selected cell's high node facing the
       kicked bitline for the rest of the CLK-high phase, like a weak write,
       at fastn_hot where the cell writes most easily, and no bench looked at
       it.
     - medium
     - Two project rows share the level L = 950 mV: the lowest high bitline
       between SAE and the CLK fall at least L at every corner, and the
       write trip at fastn_hot, mean plus four sigma over 50 samples, at
       most L less 100 mV. The landed amplifier meets both, so its input
       pair was not resized (``doc/notes/read_access.md``).
     - Rows ``kickback_level`` (``read`` bench, every corner) and
       ``write_trip_fast_mean`` and ``write_trip_fast_sigma`` with the goal
       ``write_trip_fast`` (``write_trip`` bench, 50 samples at fastn_hot),
       in CI.
   * - 16
     - The model's split was the slew times the time from the word line, a
       straight line through a discharge that saturates, 21 to 34% above the
       transistors, and nothing compared it.
     - medium
     - The split runs along the slew from the line's own onset and bends onto
       the full split that the column run measures, with its knee fitted to
       the time to 90% of VDD. The SAE-to-Q run starts from that split.
     - Row ``model_split`` (``split_error_pct`` at most 15% at every corner)
       in CI, and the equation's pytest cases in
       ``tests/test_model_bench.py`` (``doc/notes/model.md``).
   * - 17
     - An offset row of at most 1 mV fails on a clean amplifier, because the
       output latch's input loading alone pulls the search up to 2.3 mV
       toward the held value, and a one-row D-A-B-B-A-D layout gives A and B
       unequal drain diffusion.
     - medium
     - The row holds the layout's own offset: the extracted amplifier's less
       the schematic's, each the mean of a search with the latch holding 1
       and one holding 0, with no mismatch. The input pair and the latch NMOS
       pair are each a two-row common centroid with dummies, and the whole
       cell is drawn as a mirror image about its middle.
     - Row ``sense_amp_layout_offset`` in ``signoff/column.toml`` at every
       corner in CI, and the layout fault ``sense_amp_drain_detour`` (one
       input drain taken the long way round on met1), which passes LVS and
       is caught by that row (``doc/notes/sense_amp_layout.md``).
   * - 18
     - A circuit fault that patches a schematic alone stops reaching any
       simulation once its block is drawn: either the extraction of the
       unchanged layout is simulated, or LVS fails.
     - medium
     - ``write_driver_wrong_bitline`` patches ``cells/write_driver.spice`` and
       ``layout/column.py`` together, with ``build = "make layout"``, so LVS
       matches and the extraction carries the swap. ``sense_clocked_by_clk``
       patches the macro netlist's generator and ``sae_driver_long_channel``
       the control block, neither of which is drawn yet, so both still reach
       the simulation as they are. They move with their blocks when the
       whole macro is drawn, which is not built yet.
     - All six faults in CI: the write driver fault caught by
       ``read_energy`` at tt on the extracted driver
       (``doc/notes/column_layout.md``).
   * - 19
     - The model bench's Pelgrom estimate stops unless each matched pair is
       exactly two NMOS, so a fingered amplifier with dummies stops the model
       bench and ``bist_rtl``.
     - medium
     - The estimate groups NMOS by gate and channel nets, drops devices whose
       gate is on a supply, and sums W x L on each side.
     - ``tests/test_model_bench.py``: a fingered pair with dummies gives the
       same sigma as the schematic pair, and unequal sides are refused. The
       ``model`` bench in CI reads the extracted amplifier.
   * - 20
     - A Liberty check and the 64 x 4 march's corner BIST runs in CI would
       break its time budget.
     - medium
     - Both are to be make targets whose results are recorded, with the
       64 x 4 mode's read bench at every corner and its BIST at tt in CI.
     - Not built yet: the macro has no Liberty view and no 64 x 4 mode.
   * - 21
     - A read word-line pulse cannot end before the kick, and with a pulsed
       word line the read bench's falling gap would be taken on reads, where
       the word line is already low at the CLK fall.
     - medium
     - The word line is not pulsed on reads, so it is still high at every
       CLK fall and the falling gap is taken on the timed reads. The level-L
       rows (finding 15) stand whatever the timing.
     - Rows ``kickback_level`` and ``precharge_gap`` and the goal
       ``write_trip_fast`` in CI.
   * - 32
     - The README's main job fails on a fresh clone: ``make bist`` calls
       signoff before any GDS exists, because the target does not draw the
       layouts that ``signoff/batram.toml`` names. CI draws them first with
       ``make all`` and never sees it.
     - high
     - ``bist``, ``retention`` and ``bitcell200``, every target that calls
       signoff, depend on ``layout``.
     - ``tests/test_make_targets.py``: ``make -n`` of each such target on a
       copy of the tree with no build/ must draw every cell with a layout key
       in its configuration before the first signoff call, and a Makefile
       without that step is refused. ``make bist`` on a fresh clone of commit
       2deb2a7 with an empty HOME: 0 bit errors at tt and at 1.5 V.
   * - 33
     - With a pulsed word line the kickback row watches a high bitline that
       no cell faces and fails a design that disturbs nothing.
     - medium
     - The row is to look at the high bitline only while the selected word
       line is above 10% of VDD. The word line is not pulsed yet, so the row
       is unchanged.
     - Not built yet: the sense-early step pulses the word line and changes
       the row with it. ``kickback_level`` in CI reads 1073 mV at fastn_hot.
   * - 34
     - The drawn amplifier's wiring costs about 40% of its speed, 35% of its
       energy and 13% of the split, and the cell is 13.3 um high against 7.
     - medium
     - The amplifier is redrawn on strips that run down the cell, 9.02 um
       high, with bl and blb coupling 0.40 fF (2.38 fF before), 4.8 fF on
       each output (6.5) and 3.2 fF on the tail (3.8); the internal nodes
       keep 4.3 fF. The sizes are unchanged. The output latch is resized for
       one inv_1 and 5 fF. Read access at ss_hot 1.642 ns (1.698 before),
       read energy at tt 6.69 pJ (7.10), split at ss_hot 1391 mV (1187).
     - ``signoff/column.toml`` rows and fault, ``sense_offset_sigma`` (6.66
       mV with 30 samples, 7.77 mV with 100 at fastn_hot outside CI, 9.37
       mV for the former drawing), the ``energy`` bench and the read rows in
       the CI run of commit f6d918e. Attempts in
       ``doc/notes/sense_amp_layout.md`` and ``doc/notes/output_latch.md``.
   * - 35
     - Eight macro runs fill the machine's memory, and a run killed by the
       kernel is reported as a row with no value.
     - medium
     - The README records the peak memory of one macro run and how many
       signoff starts at once. The energy bench runs its two macro reads in
       sequence, never beside each other.
     - CI run of commit f6d918e: one ngspice run of the macro holds 2.36 GB,
       eight ran at once, and the machine's used memory peaked at 18.6 GB of
       24 GB (README).
   * - 36
     - The energy breakdown cannot come from supply currents of the macro as
       it stands: it has one supply, a meter inside it would be an ideal
       source that fails LVS once it is drawn, and ``.probe`` on a nested
       instance is dropped with a warning only.
     - medium
     - ``scripts/gen_batram.py`` also types out a bench-side copy of the top
       level in which each of seven block groups takes its supply through
       its own 0 V source. The energy bench plays the read bench's sequence
       at tt on the macro and on the copy, and prints each block's energy
       over the read energy's cycle and the difference of their sum from
       the unmetered macro. The SAE line's charge lands in control and the
       kick in the core's precharge (``doc/notes/energy.md``).
     - Row ``energy_breakdown`` (at most 0.5%, 0.002% in the CI run of
       commit f6d918e), ``make check-generated`` and
       ``tests/test_energy_bench.py``.
