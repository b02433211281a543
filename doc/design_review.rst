Design review
=============

The architecture plan of lisle-quad was reviewed before any design work by reviewers who had no part in it and
who worked only from the requirements and the plan. They accepted a fault only with a concrete failing case,
worked by hand from the plan's numbers and the PDK's model files. Every finding changed the plan, and no
requirement was eased. Revision 2 of the plan carries the fixes.

Each row below gives the failing case, how badly it hurts, the fix and the run in this project that covers it.
A bench row can be repeated at one corner with ``python3 -m lisle.hand BENCH --corner CORNER``. Rows are named
by the specification's limits (for example ``bandwidth_high``) and benches print the figures named there.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With Icp at 200 µA, R1 at 14 kΩ and C1 at 18 pF the closed-loop −3 dB bandwidth is about 3.8 MHz at
       typical and 5.1 to 5.8 MHz at ss_hot (KVCO 243 to 285 MHz/V). The loop had been sized by its open-loop
       crossover.
     - Breaks ``bandwidth_high``.
     - Icp is lowered to 140 µA and the filter is kept. The PDK's KVCO spread of 127 to 285 MHz/V then gives
       2.1 to 4.1 MHz with at least 54° of phase margin. Bandwidth is defined as the closed-loop −3 dB
       frequency.
     - Pump bench, ``icp_up_ua`` and ``icp_down_ua`` at every corner. Model pytest: the old filter gives
       3.76 MHz within 2 %. Model bench rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` at
       every corner.
   * - DR-2
     - A lock test that accepts a count of 64 ± 1 accepts an error of 1.56 %, twice the tuning of a band. A
       loop held at the clamp 0.3 % off frequency reads as locked and loss of lock never fires, so
       ``model.lock_us`` would time a flag rather than a lock.
     - Breaks lock detection, and ``cold_start`` can pass on a false lock.
     - Lock is judged from PHERR (UP or DN sampled 0.5 ns after REF). It is declared after 256 clean
       reference cycles with no slip of the running count. lol is raised on PHERR for 4 cycles in a row, on
       a slip or on window exit. ``model.lock_us`` is valid only with the model's phase error under 20 ps.
     - Logic bench cases ``beyond_reach``, ``beyond_reach_window`` and the three cold starts, which lock
       only with the model's error under 10 ps.
   * - DR-3
     - With the preset at 0.725 V only 0.34 of the well tuning lies above it. At ff_cold the band tunes
       0.70 %, the search residual lands lock near 0.85 V, and about 35 K of warming drives VCTRL to the clamp,
       so lock is lost.
     - Breaks lock after warm-up.
     - The drain junctions are sized for 0.8 % at ff_cold (about 420 µm² a side, leaving at most 0.45 pF of
       MIM in C2). The preset sits at the well voltage of mid-frequency. vctrl_win (0.62 and 0.83 V) and the
       CENTRE state step one band toward the middle.
     - VCO bench, ``tune_min_pct`` at ff_cold over the well's ends (0.55 and 0.9 V), and the loop bench's preset
       at the mid-frequency well voltage. Logic bench case ``warm_up_ff_cold`` (0.22 % above the chosen band,
       then 40 K of warming). The VCO bench no longer runs the wells at 0.6 and 0.85 V (dropped in the rework
       of the benches), so that part is not covered and stands in the open items (``vco_inner_wells``).
   * - DR-4
     - When the reference stops with DN on, VCTRL falls at 0.17 V/ns to a clamp floor of 0.55 V. That equals
       the ``control_floor`` limit and leaves 50 mV of junction margin below a common source of 0.8 V. A
       floor taken from a supply divider reads 0.52 V at 1.14 V.
     - Breaks ``control_floor`` and ``junction_forward``.
     - The clamp floor is 0.60 V and is derived from the common-source servo, so that CS minus the floor
       stays at or below 0.2 V.
     - Pump bench, ``vctrl_min_v`` with the reference stopped, every corner. The crossings outside CI are not
       built yet.
   * - DR-5
     - A bank bit cleared while the VCO runs leaves its switch nodes at 0 V, and the ±0.4 V coupled through
       the MIM pulls them about 0.4 V below ground. The n+ junctions of the switch are then forward-biased. A
       bench started near steady state never shows it.
     - Breaks ``junction_forward`` during a band change.
     - The off nodes are biased without PMOS, because they swing above VDD, and are recharged at low
       impedance when a bit clears.
     - VCO bench, bits 5 and 0 cleared with the VCO running, included in ``forward_max_v`` at every corner.
   * - DR-6
     - With the VCO or a divider dead the clk_fb2 count never answers. SEARCH waits forever, ``locked`` stays
       high in LOCKED and lor cannot assert because its counter runs on clk_fb2. A reference that stops in
       the middle of a window leaves a stale count.
     - Breaks recovery.
     - The clk_ref2 side closes each window after W + 16 cycles and sets ``vco_dead`` when nothing answered.
       A feedback-alive counter runs on clk_ref2. The count handshake is flushed on entry to SEARCH.
     - Logic bench cases ``vco_dead_power_up``, ``vco_stopped_locked`` and ``ref_stopped_mid_window``.
   * - DR-7
     - When Ib is the complement of I in one buffer, the Q to Ib spacing is off by (duty − 50 %) × 360°, so
       1 % of duty skew alone gives 3.6°. With a random σ of 0.72° and 0.5° from wiring, 20 mismatch samples
       fail 2° with odds of 32 to 50 %.
     - Breaks ``quadrature`` and ``quadrature_corners``.
     - Every lane has four converters. Each phase takes its rising edge from its own differential crossing
       on matched paths, and duty correction moves only falling edges. The random budget is σ ≤ 0.45°.
     - Quad bench, all four spacings and every duty. The extracted divider is not built yet.
   * - DR-8
     - If lor is not sticky, a stopped reference leaves the sequencer in LOCKED. When the reference returns,
       lor clears 8 to 24 ns later, the lane gates reopen and the pump can run for up to 20 ns at the clamp.
       STATUS.lor reads 1 for only a few cycles.
     - Breaks recovery and loses the flag.
     - lor is held in the clk_fb2 domain until the sequencer acknowledges it from HOLD with ``cp_en`` and
       ``lane_en`` already low. STATUS.lor stays set until it is written.
     - Logic bench case ``ref_restart_phases`` (eight phases), and the planted fault ``lor_without_ack``.
       The gate bench for reference loss is not built yet.
   * - DR-9
     - Lane loads of 180 fF on each of four phases at 4 GHz take 4.15 mW a lane against a budget of 4.3 mW.
       A realistic lane needs about 8 mW, about 44 mW in total against the 48 mW limit.
     - Cuts the power margin to 8 %.
     - qconv and lane_gate are placed at each lane and the CML is routed at most 300 µm. The gate drives a
       30 fF sampler and 10 fF of wire. The lane budget is 4.5 mW and the total about 34 mW.
     - Loop bench at tt, ``power_mw`` with the supply current of each block printed. The whole-loop run
       gives 44.8 mW with one lane at 4.79 mW and the divider at 12.8 mW, over the plan's 6.5 mW.
   * - DR-10
     - The loop bench at tt repeats the block benches and the model (about 8 min) before the 40-cycle deck
       (10 to 20 min) and its other runs. The total of about 30 min equals the default run limit, so CI times
       out. The pump spur also needed a band sweep that its time budget left out.
     - Breaks the CI time.
     - The loop bench makes one pass over blocks and model, then runs its transistor decks concurrently with
       a 60 min limit. The pump bench measures KVCO in the top band only.
     - Every bench prints its wall and CPU time, and CI lists them. The 40-cycle transistor run takes
       about 28 min of wall time at tt alone and 48 min inside the full signoff run, over the 20 min target,
       so the loop and pump benches have a 90 min limit. Not met yet.

Second review
-------------

A second review of the revised plan found two more cases (PR-1 and PR-2).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR-1
     - CENTRE and loss of lock use the same vctrl_win thresholds, so a good lock has no margin for drift. A
       lock acquired at a VCTRL of 0.63 V drifts 11 mV to 0.619 V (a 3 MHz correction at 285 MHz/V), and
       vctrl_win raises lol although the loop is still locked.
     - False loss of lock.
     - CENTRE works on the inner thresholds (0.64 and 0.80 V). lol is raised only on PHERR or a slip, and
       leaving the outer window (0.60 and 0.90 V) sets the sticky STATUS bit ``window``.
     - Logic bench case ``drift_after_lock``, and the ``window`` bench for the four thresholds of vctrl_win.
   * - PR-2
     - Drawing the divider removes the lane-route load from its sign-off run. The lane routes (up to 300 µm,
       about 60 fF a wire, four lanes) were Cw* capacitors inside the leaf, and a drawn block loses them.
     - The extracted divider would be judged without the load it drives.
     - Cw* in a leaf hold only its internal wiring. Lane routes are R and C in the SPICE level above
       (pll_core) and in the quad bench, where they stay after extraction.
     - Lane routes in pll_core and in the quad bench.

Review of the first transistor loop
-----------------------------------

The landed netlists, benches and CI waveforms of the first transistor loop were read part by part (VCO; PFD,
pump and filter; dividers, converters, loop bench and measurements), with short decks at one corner where a
run decided a finding. Revision 3 of the plan carries the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - The replica's p+ source sat in WELL, which carries 40 to 50 mV p-p of 2f ripple. At ff_cold, band 0
       and a well of 0.55 V its trough gave 0.363 V of forward bias, while the bench measured only the
       outputs, CS and bank nodes and printed 0.259 V.
     - Blocker, ``junction_forward`` was missed.
     - The replica's body is taken off WELL. The figure covers every p+ node in WELL and every bank n+ node
       at the ripple's trough.
     - VCO bench, ``forward_max_v`` at every corner.
   * - LR-2
     - At ff_cold, band 0 and a well of 0.55 V the outputs swung from −1.13 to +0.78 V with CS at 0.77 V, so
       the pair saw 1.87 V across its gate oxide against the model card's 1.6 V.
     - Blocker, reliability.
     - The tail current is set from the reference and the single-ended peak is held at or below 0.75 V.
     - VCO bench, ``stress_max_v`` over every core, tail, replica and bank device, held at or below 1.6 V by
       the project's own row ``oxide_stress``.
   * - LR-3
     - A cleared bank bit's nodes sat at VDD plus about 0.6 of the swing, 2.0 V at ff_cold, which is the
       NMOS BVDSS minimum.
     - Blocker, reliability.
     - Off nodes are biased near 0.6 to 0.7 V.
     - The same ``stress_max_v`` figure, with bits set, cleared and changing.
   * - LR-4
     - KVCO of 397 to 511 MHz/V at ss_hot put the closed-loop bandwidth at 5.6 to 7.2 MHz.
     - Breaks ``bandwidth_high``.
     - A flatter KVCO from the controlled tail and amplitude, and R1 and C1 chosen by the model.
     - Model bench, ``bw_min_mhz``, ``bw_max_mhz`` and ``pm_min_deg`` over every lockable band at every
       corner.
   * - LR-5
     - The servo held the replica, not the core, at 2/3 VDD. The core's CS moved from 0.53 to 0.77 V, the
       tail current from 4.5 to 14.3 mA over corners, and supply pushing was 70 % of KVCO.
     - Major, the root of LR-1 to LR-4.
     - A reference-set tail and a reference that does not follow VDD.
     - VCO bench, ``cs_max_v``, ``cs_min_v`` and ``tail_ma`` at every corner. The supply pushing run was
       dropped in the rework of the benches and no bench prints ``pushing_mhz_per_v`` now, so the pushing is
       not covered and stands in the open items (``vco_pushing``).
   * - LR-6
     - The static phase offset was 45 to 86 ps, from the gate timing of the pump's switches, and it grew
       with VCTRL.
     - Blocker for ``lock_sign`` and the model's agreement.
     - Each output switch and its dump switch are driven from one node through a matched true and
       complement pair, with the enable and hold gating out of the fast path.
     - Pump bench, ``offset_ps`` at 0.65, 0.72 and 0.85 V, held at or below 10 ps by the project's own row
       ``static_offset``; the 40-cycle loop run. Met at every corner in the clean-clone CI run of 1a234bd
       (schematic), at most 9.81 ps (0.65 V, ff_cold).
   * - LR-7
     - The floor comparator tripped above the 0.62 V window threshold at every corner, so only 54 % of a
       band's tuning was usable at ff_cold, and it chattered.
     - Blocker, ff_cold could not lock.
     - Fast voltage clamps near 0.58 and 0.93 V from a reference that does not follow VDD, with full pump
       current between them.
     - Pump bench, ``vctrl_min_v`` after a run to steady state with the reference stopped, and
       ``icp_min_pct`` across 0.60 to 0.90 V, at every corner. Open: the clamp catches VCTRL at 0.49 V.
   * - LR-8
     - PHERR's sampling clock rose 148 ps before UP and DN fell at tt, and a shorter reset delay made it race.
     - Major.
     - PHERR is sampled inside the reset overlap at every corner.
     - Pump bench, ``pherr_margin_ps`` at every corner.
   * - LR-9
     - At ss_hot the route drivers' mirror gave about 2.2 mA, the routes swung 0.17 V and Ib and Qb never
       crossed. The quad bench drove the clock at a smaller swing than the VCO gives.
     - Blocker, no lock at ss_hot.
     - Route drivers with real tail sources fed from pre-drivers, and the quad bench driven at the VCO's
       measured swing for each corner.
     - Quad bench, ``error_deg`` (``quadrature_corners``) and ``route_swing_v`` at every corner; the
       10-cycle loop run at ss_hot. ``quadrature_corners`` is met, the route swing of 0.27 V at ss_hot is
       open.
   * - LR-10
     - Twenty mismatch samples gave 2.4 to 16.3°, from about 16 mV of input-referred offset a converter.
     - Breaks ``quadrature``.
     - Converter preamps of least area for σ ≤ 3 mV, stages before the decision at L ≥ 0.3 µm. This work
       belongs to the drawn divider.
     - Quad bench with 20 mismatch samples. Open.
   * - LR-11
     - The power figure of 44.8 mW left out the lane gates, logic, vctrl_win and logic buffers, and the
       divider took 12.8 mW against 6.5 mW planned.
     - Major, margin.
     - Every supply of the loop run is metered, and the figure names what it leaves out.
     - Loop bench, ``power_mw`` with the supply of each block printed.
   * - LR-12
     - C1 was two cap_cmim devices of 5929 µm² each, over the kit's 5625 µm².
     - Minor, breaks DRC when drawn.
     - C1 is built from devices of at most 5625 µm².
     - lpf netlist.
   * - LR-13
     - ``loop_tt`` read 0.451 because the loop settled on the static offset. VCTRL per cycle was a point
       sample of the 2f ripple, and the start carried a frequency error that nothing checked.
     - Major, the row did not show the loop.
     - LR-6, VCTRL averaged over each reference period, the start error held to 100 ± 2 ps, and f_vco taken
       over the last 5 ns before release.
     - Loop bench.
   * - LR-14
     - The spur was measured where the clamp acts, at a hard-coded 0.68 V, and the well leakage was folded
       into Icp unseen.
     - Major, the figure was not the spur.
     - The spur is taken at the FB lag of zero net charge at the pump's own preset, and the leakage is
       printed.
     - Pump bench, ``spur_dbc`` and ``leak_na``; the model takes the leakage as pump current.

Review of revision 3
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-1
     - A compliance knee that folds the pump current near the clamp gives only 21 to 53 % of Icp 20 to 40 mV
       inside it, with 135 to 570 ps of static offset at 0.62 V and 35 to 44° of phase margin at ff_cold.
     - Blocker.
     - No knee. Fast voltage clamps near 0.58 and 0.93 V, both sources at 97 % of Icp or more across 0.60
       to 0.90 V at 1.14 V, and clamp leakage of 0.2 µA or less counted as pump current.
     - Pump bench, ``icp_min_pct``, ``vctrl_min_v``, ``offset_ps`` and ``leak_na`` at every corner.
   * - RR-2
     - At ff_cold the bank's 31 to 32 step was 0.544 % against ordinary steps of 0.18 %. For some reference
       rates the search ended in band 31 at the clamp and CENTRE stepped to 32 above the inner window and back.
     - Blocker for ``cold_start``.
     - Carry steps are trimmed to at most 1.5 times the ordinary step. The last search decision keeps the
       nearer of the result and its neighbour, and CENTRE keeps the band nearest the preset.
     - VCO bench, ``step_ratio_max``; logic bench case ``carry_ff_cold``.
   * - RR-3
     - Converter preamps of 16 µm by 0.4 µm would put about 820 fF on a divider wire, and 0.5 V p-p at 4 GHz
       would then cost 6.6 mA a driver, taking the power past 48 mW.
     - Major.
     - Least preamp area that meets the offset, route drivers budgeted by the slew bound, and the other lanes'
       loads in the loop deck equal to the converters' input capacitance.
     - Loop bench, ``power_mw``; quad bench, ``route_swing_v``.
   * - RR-4
     - The landed pair with a set 5.5 mA tail settles at a CS of 0.56 V, and a pair narrow enough for a CS of
       0.75 V has too little start-up gain at ss_hot.
     - Major, the row could not be met.
     - The core row states a trade: CS never above 0.85 V and as near 0.8 V as a start-up loop gain of 2.5
       allows, with the peak at or below 0.75 V.
     - VCO bench, ``cs_max_v`` and the start from EN with no kick at ss_hot (``start_ns``). Open: CS sits
       at 0.51 to 0.58 V and the start-up gain is 2.29 at ss_hot.
   * - RR-5
     - With KVCO from 215 to 511 MHz/V and the passives at ±10 %, no single R1 keeps every corner inside the
       bandwidth and phase-margin rows.
     - Major.
     - KVCO spread of 2× or less over corners and lockable bands, and C1 up to 24 pF with R1 near 9 kΩ.
     - Model bench rows at every corner and band.

Review of the loop at every corner
----------------------------------

The review read the landed design block by block (VCO and bias; PFD, pump, filter and window; divider and
converters; loop, model, logic and CI cost), ran short decks at one corner and read the logs of a clean-clone
check. Rows CR-5, CR-6, CR-11 and CR-14 change circuits and wait for the redesign of those blocks. They
stand in the open items until then (``vco_cs_target``, ``tail_flicker``, ``pll:spec:control_floor`` and
``floor_trip_margin``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - A run stopped by the benches' 900 s watchdog was retried as a convergence failure, and under a load of
       14 to 31 every bench at tt passed its time-out. Benches started up to 12 ngspice each beside seven
       others.
     - Blocker, CI fails under load.
     - No wall-clock limit inside a bench. A run is repeated only when its log shows a convergence failure.
       One pool of lock files holds every ngspice of the check, the faults' copies included, to the cores,
       and the chain of the loop bench at tt up to its 40-cycle run goes first.
     - ``.ci/run`` prints every bench run's CPU and ngspice count and their sum with the wall time; runner
       tests in ``tests/test_spice_retry.py``. Open while the sum is over 10 000 s (``ci_time``).
   * - CR-2
     - Every cocotb case ran on first-cut plants (Icp 140 µA, R1 9.0 kΩ), not on what the corner gives.
     - Serious.
     - The model bench runs the case list on the parameters it measures at its corner.
     - Own row ``model_case_failures`` at every corner.
   * - CR-3
     - Band frequencies were read while the tail and the bank still settled, so a bank step could be off by
       12 % of an LSB.
     - Minor.
     - Every band starts from its settled state, and a frequency window whose halves differ by more than
       50 ppm fails the bench.
     - VCO bench; ``tests/test_vco_bench.py``.
   * - CR-4
     - The VCO bench drove WELL through 1 kΩ and 0.44 pF, stiffer than the loop.
     - Minor.
     - WELL is driven through the ``lpf`` cell from a high-impedance source.
     - VCO bench, ``forward_max_v`` and ``stress_max_v``.
   * - CR-7
     - The converter's four inverters after the decision give 1.27 to 2.14 ps σ of rising edge a phase,
       against 0.29 ps for 2° worst of 20 samples.
     - Blocker for the quadrature rows.
     - Not found yet. A four-stage AC-coupled self-biased converter, one a differential pair, reached 1.2 to
       1.4 ps but gave the divide-by-16 no clock at ss_hot and was not kept. One inverter into the sampler
       load alone spreads 0.53 ps at L 0.13 µm.
     - Own row ``converter_edge_sigma`` (40 converters with the kit's mismatch in the quad bench), open at
       1.61 ps at tt and 5.77 ps at ss_hot; ``quadrature``, open.
   * - CR-8
     - The route drivers act as linear stages whose offset gives 0.93° of spacing σ, and each divider wire
       carries about 454 fF, so the routes swing 0.27 V at ss_hot.
     - Serious.
     - One trunk a wire past the lanes, DC-coupled pre-drivers into 40/0.2 µm driver pairs, loads on larger
       rppd areas, tails at L 0.5 µm and a faster latch. The divider alone gives 0.44° of spacing σ at tt and
       0.53° at ss_hot (20 seeds at the route crossings' means).
     - Quad bench, ``route_swing_v`` (open at 0.413 V at ss_hot with the present converter's pins);
       ``benches/divider_mismatch.py`` for the split by part.
   * - CR-9
     - With no VCO clock at ff_cold the divider free-runs at 4.51 GHz (FB about 282 MHz), so ``vco_dead``
       never fires.
     - Serious.
     - The quad bench runs the divider with its clock stopped at every corner. The divider of CR-8 stands
       still at every corner (schematic), while the one before it ran at 4.34 GHz at tt and 4.53 GHz at
       ff_cold. The logic also sets ``vco_dead`` on a window count outside the bank's range, and when the
       search's first 16-band step leaves the count within W/64 of the one before.
     - Quad bench, ``stopped_div_ghz`` and ``stopped_fb_mhz``; logic bench cases ``divider_free_run_*`` and
       ``flat_bank_reach_*``. Open: a VCO that stops in LOCKED with CTRL.auto clear (``vco_dead_manual``).
   * - CR-10
     - The quadrature figure leaves out the lane gate, and the quad bench ran only 7.84 and 8.16 GHz, not the
       band search's 7.2 to 8.75 GHz.
     - Serious.
     - The quad bench also runs 7.2 and 8.75 GHz at ss_hot and counts the VCO cycles in each feedback period.
       The TSPC's first stage miscounted at 8.75 GHz and was widened. The gate joins the quad bench's path
       once it is built.
     - Own row ``search_extremes``. Open: the gate in the path (``lane_gate``).
   * - CR-12
     - The static offset and the leakage were measured with the VCO off.
     - Serious.
     - The offset is taken with the VCO running over 12 cycles at 0.65, 0.72 and 0.85 V, and the leakage with
       the tail on at the ripple's trough.
     - Pump bench, ``offset_ps`` and ``leak_na``. Open: the offset at 0.65 V is 13.6 ps at ff_cold.
   * - CR-13
     - The model's PHERR sampled ``up or dn`` at REF + 0.5 ns, so FB leading REF never raised it.
     - Serious.
     - The model samples UP xor DN at the overlap and threshold that the model bench measures on the pfd cell
       at its corner.
     - ``tests/test_model.py``: FB leading by 400 ps reads 1.
   * - CR-15
     - The pump bench paid each operating point twice and simulated 931 ns to reach a steady state.
     - Serious, CI time.
     - The floor comes from one operating point, one offset run holds both lags, catch runs last 8 ns, and
       the spur run has the VCO's tail off at the pump's step.
     - Pump bench CPU line.
   * - CR-16
     - ``err40_ratio`` was read at cycle 39, where the error crosses zero, and ``err10_ratio`` dropped its
       sign.
     - Minor.
     - ``err40_ratio`` is the largest error of the last five cycles over the start, and ``err10_ratio`` is
       signed.
     - Loop bench; own row ``lock_sign_direction`` (at least 0) beside ``lock_sign``.

Review after the benches' rework and the drawn divider
------------------------------------------------------

Three reviewers read the landed design with the benches' rework and the first drawn divider, read the logs
of a clean-clone check of it and ran short decks of their own at one corner. Their rows and what covers each:

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - QR-1
     - The quad bench drove the divider at 0.58 / 0.47 / 0.72 V a side, typed in from the VCO before its tail
       was replaced, against 0.44 to 0.59 V that the VCO bench prints.
     - Serious: met rows rested on a typed-in figure.
     - The quad bench measures its drive from the VCO cells at its corner: reference runs of bands 0 and 63 at
       both well ends, then the band nearest each end of 7.84 to 8.16 GHz at both well ends. The least of
       those four swings drives both band edges and every mismatch sample; band 63 at the low well end drives
       the 7.2 GHz search run and band 0 at the high end the 8.75 GHz one. The model bench's divider delay and
       ``benches/divider_mismatch.py`` take the same drive. The stopped-clock check has no clock at all.
     - Quad bench at every corner (``quadrature_corners``, ``route_swing``, ``search_extremes``, the
       samples and the stopped-clock figures). In the clean-clone CI run of 99fc562 the drive was 0.472 /
       0.425 / 0.516 V a side and every row kept its state; the README's table gives each figure's move.
   * - QR-2
     - The converter deck set its common mode at VDD − amplitude, not at the route's.
     - Serious: figure optimistic.
     - The deck replays one period of lane 0's I route at the far end, taken from the quad bench's
       8.16 GHz run at the same corner, so its converters see the route's common mode, swing and slope.
     - ``converter_edge_sigma``: 1.433 ps at tt and 1.656 ps at ss_hot with every output switching
       (clean-clone CI run of 3922af6, extracted), open. The replay keeps an ideal source, because twenty
       converters on one source would load it twenty times as one lane does.
   * - QR-3
     - With the kept converter the quadrature row passes in about half of the seed sets at best, and a
       decision stage and one inverter into the sampler load spread at least 0.4 to 0.5 ps under the kit's
       length draw.
     - Blocker for the binding row, by analysis.
     - A converter with an AC-coupled input deciding at the route's mean, one cell a pair. The proposed cell
       (one self-biased and one output inverter) did not switch at ss_hot, and its 16/0.3 µm pair put 38 fF on
       each pin. The kept cell has an 8/0.2 µm pair behind 60 fF (18.3 to 19.2 fF a pin, extracted), PMOS bleeds beside its
       loads, and per side two self-biased inverters, each followed by one DC-coupled inverter.
     - Quad bench and converter deck at every corner; ``converter_low`` and ``converter_high`` (every output
       within 10 % of each rail at both band edges and both search extremes). Open: ``pll:spec:quadrature``,
       ``pll:spec:converter_edge_sigma`` (failure note: converter deciding at the route's mean).
   * - QR-4
     - The CI-time note's floor included idle transistors: the bank's bit-change sequencer in every run
       whose bits stay put, and the settling run's control window, half-rate flops, VCO bias and logic
       inputs.
     - Serious: CI.
     - The sequencer is its own leaf (``bank_seq``), apart from the gate drivers (``bank_drv``). Runs whose
       bits never change simulate ``vco_held``, in which the bank drivers take each bit itself where the
       sequencer's delayed copies would have settled to it, so the idle delay chain is left out. The drivers
       stay because their low output impedance loads the bank's gates. With the gates on kit tie cells
       instead, band 0 ran 540 ppm fast in a hand run at tt (schematic), so that scheme was dropped (failure
       note: bank gates held by tie cells in the runs whose bits never change). The VCO bench's bit-clearing
       run and the model bench's tuning run keep the sequencer. The settling run's front leaves out the
       blocks that only feed the logic and loads their nets with the input loads that the loop bench
       measures at its corner. The power row adds the sequencer's static draw from its own run.
     - ``.ci/run``'s CPU sum (14 719 s in 2222 s in the clean-clone CI run of 99fc562, 20 263 s in 2997 s
       before); the CI-time note's comparisons, where the cut settling front moves the trajectory by up to
       0.56 ps a cycle (open, ``settle_front_match``); ``tests/test_vco_bench.py``, ``tests/test_loop.py``.
       Open: ``ci_time``.
   * - QR-5
     - The static offset counted only the pump's charge, not the well's current, and the model had no pump
       offset.
     - Serious.
     - The row's figure is the lock point's offset: the pump's zero-charge lag plus I_well·T_ref/Icp, the well
       current read in the same offset run with the VCO running. The loop bench measures the pump's offset at
       its preset and the model carries it. The replica amplifier and the up source are not changed yet.
     - Pump bench ``offset_ps`` at three wells and every corner (at most 11.13 ps, at 0.65 V at ff_cold, in
       the clean-clone CI run of 99fc562); ``agree_settle_pct`` (4.67 to 5.48 % there, 8.2 to 10.6 % before);
       ``tests/test_loop.py`` (the model settles at the pump's offset), ``tests/test_pump_lock_point.py``. Open:
       ``pll:spec:static_offset``.
   * - QR-6
     - The floor clamp still acts about 0.95 ns late and its trip sits 10 mV inside the range edge.
     - Blocker for the plan's row.
     - Not built yet: a steering pair under the DN switches from a preamp.
     - Open: ``pll:spec:control_floor``, ``floor_trip_margin``.
   * - QR-7
     - The reset overlap is 480 to 944 ps because the PHERR sampler must land inside it.
     - Serious.
     - Not built yet: PHERR sampled near REF + 120 ps and a reset delay of about 200 ps.
     - Open with ``pll:spec:static_offset``; pump bench overlap and ``pherr_margin``.
   * - QR-8
     - The power row read met with the lane gates and the logic left out, said only in a bench log.
     - Serious: claim.
     - The README row says what the figure leaves out.
     - Open: ``power_incomplete`` until the gates and the logic are in the figure.
   * - QR-9
     - Two logic misses found by probes were not cases of the logic bench.
     - Serious: a failing case left out.
     - Both are cases of the logic bench, ``vco_stopped_locked_manual`` and
       ``divider_free_run_tt_255_w2048``, kept as listed misses.
     - Logic bench (2 failures in the clean-clone CI run of 99fc562); open: ``pll:spec:logic_bench`` and
       ``vco_dead_manual`` until the logic is mended, and ``pll:faults:lor_without_ack``, which signoff cannot
       judge while its row fails without it.
   * - QR-10
     - The review table claimed coverage by runs that were removed, CR-6 and CR-14 were not in the open
       items, the window bench's chatter check was skipped with nothing written, the model's check window
       named one corner, and two plots named no run or an old one.
     - Serious: claims.
     - LR-5 and DR-3 above say what is not covered; the open items hold ``vco_pushing``,
       ``vco_inner_wells``, ``tail_flicker``, ``floor_trip_margin``, ``window_chatter`` (a hand run at tt gave
       no toggle) and every corner of ``model_check_window``; the power row's README line says what it leaves
       out; the plots are redrawn from the run that the README's table names (3922af6).
     - The open items; the README.
   * - QR-11
     - With the extracted divider and converters at the real VCO swing the lane converters lose their swing
       at ss_hot and the drawn cells give 0.60° of systematic quadrature at tt.
     - Blocker for the extracted loop at every corner.
     - The converter of QR-3, drawn with its two chains as mirror images about the pair. In the divider the
       bias block sits on the axis with its tracks in both halves, VSS shields run between the channel's
       signal tracks, and the crossing gate stubs leave from image fingers. The bias tracks coupled I and Q
       almost equally (0.011 fF at most); the error came from the latch and pre-driver tracks.
     - Quad bench on the extracted cells at every corner: with the former converter the divider's systematic
       error fell from 0.60 / 1.01 / 0.41° to 0.04 / 0.05 / 0.05° (hand runs); with the new converter it is
       0.252 / 0.213 / 0.235° (clean-clone CI run of 3922af6), because the converter turns the divider's
       residual common mode into skew (open, ``quadrature_systematic``); ``route_swing`` and the converters'
       levels are met at every corner there.

Review after the converter that decides at the route's mean
-----------------------------------------------------------

This review read revision 1641b52 (the quadrature path with its model cards and layout scripts, the claims,
the benches, CI and the set-up on a fresh machine), ran short decks of its own, one ngspice each at one corner,
and read the logs of a clean-clone check of the same revision. Rows SR-1 to SR-7 are its findings. The figures
in the failing cases come from those decks and logs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - When the route's clock stops (a dead VCO, start-up, a stopped tank), the AC-coupled converter does not
       rest at a rail. Its outputs give a few more pulses and then creep to 0.58 to 0.62 V, or 0.46 to 0.72 V
       with mismatch (tt and ss_hot), and each crosses VDD/2 once more 1 to 18 ns after the stop, within
       about 120 mV of the next stage's threshold on a high-gain chain. A stopped cell still draws 1.47 mW
       against 2.44 mW running. A 250 MHz square wave is followed cleanly.
     - Serious for ``lane_pulse`` and the lane gate.
     - Not built yet. The lane gate forces its output from a static, synchronised enable that is combined
       after the converter, its gating stage taking the place of the converter's last inverter so that the
       sampler load is driven once. It closes while the clock still runs and reopens only after several clean
       cycles (SR-8 to SR-10 refine this).
     - The gate bench, which is not built yet: clock stop and restart, enable, disable and reference loss at
       every corner, with mismatch seeds on the converter. Open: ``lane_gate``, ``pll:spec:lane_pulse``.
   * - SR-2
     - The record behind the quadrature row's out-of-reach state gave a wrong cause. The PDK draws ΔL (2 nm
       σ) and ΔW (4 nm σ) as absolute values an instance, besides the ΔVT and mobility terms that scale with
       1/√(m·W·L). An edge spreads by the stage delay times about 2 % per 2 nm at L 0.13 µm (0.86 % at
       0.2 µm), almost all of it from the PMOS of the rising edge, so the spread does fall with width and
       length. One inverter into 42 fF spreads 0.45 / 0.31 / 0.23 ps at 6/12, 12/24 and 24/48 µm (L 0.13 µm)
       and 0.19 ps at 12/36 µm with its PMOS at L 0.2 µm (100 instances). Within the power row's 1.2 mW an
       output the floor is about 0.45 to 0.55 ps an output, a median worst of 20 samples of 2.7 to 3.0°,
       which passes in under 3 % of seed sets (55 % at 0.29 ps). The converter's 1.43 ps, with every PMOS at
       L 0.13 µm, is about three times that floor.
     - Serious: the row's record.
     - The locked rows ``quadrature`` and ``quadrature_drawn`` carry the records of the three converters
       tried as out of reach. The converter's failure notes (converter deciding at the route's mean, converter
       edge spread above 0.29 ps) give the PDK's draw and the single-inverter table from the project's own
       bench (0.47 / 0.32 / 0.25 ps and 0.21 ps at tt). Chains of four stages in the same bench spread 1.0 to
       1.1 ps within 1.2 mW an output, because every stage after the first sees a slow edge, so the floor of a
       four-stage converter is about 1.0 ps, not 0.45 to 0.55 ps. The rising-edge stages' PMOS at L 0.2 µm
       gained about 10 % at tt and lost at ss_hot in those chains, and is not tried in the cell.
     - The single-inverter bench ``make inverter-spread`` (``benches/inverter_spread.py``) and the converter
       harness of 20 instances ``make converter-harness`` (``benches/converter_harness.py``); quad bench,
       ``converter_edge_sigma`` and the 20 quadrature samples.
   * - SR-3
     - The band search at ss_hot had no mismatch run. The quad bench ran its search extremes without
       mismatch and its samples at tt and 8.16 GHz only. Twenty extracted feedback converters, each clocking a
       divide-by-16 at ss_hot and 4.375 GHz, all counted 16 at 0.5 V p-p a side, but at 0.4 V p-p 8 of the 20
       outputs fell short of 10 and 90 % of the supply and one divider counted 22 clocks in a period while its
       converter settled. The feedback converter's pin swing at 8.75 GHz and ss_hot was not printed.
     - Serious: coverage of the search.
     - The quad bench prints the feedback converter's pin swing at both search extremes, and runs five
       feedback paths (feedback converter and divide-by-16) with the PDK's mismatch at ss_hot and 8.75 GHz
       (``benches/feedback_seeds.py``).
     - Quad bench at ss_hot, row ``search_mismatch`` (figure ``quad.fbseed_count_err``), and its pin swing
       at both search extremes.
   * - SR-4
     - ``route_swing`` at ss_hot (0.519 V) was met only because lanes 1 to 3 were bare capacitors, while the
       converter pin also has 148 to 152 µS of conductance at 4 GHz beside its 17.6 to 18.2 fF. With real
       lanes at the taps the route swings 0.4971 V, and with a series model of 630 Ω and 20.1 fF 0.4988 V,
       against 0.5 V. The converter deck then replays a route about 4 % too large.
     - Serious: a met row on a lossless load.
     - Lanes 1 to 3 are a series R-C of rppd and cap_cmim, set from both parts of the pin admittance that
       the bench measures at its corner, in ``pll_core`` and the quad bench alike.
     - Quad bench, ``route_swing`` at ss_hot; the converter deck, which replays that route.
   * - SR-5
     - On a stock Debian machine ``python3`` is the system's 3.13, which refuses ``pip install`` outside a
       virtual environment (PEP 668), so ``.ci/run``, ``make setup``, ``make loop`` and ``make check`` all
       stopped before building anything. The time report's trap was set after the install, magic and netgen,
       which ``signoff`` calls, were not in the tool check, the README asked for Python 3.11, and cocotb was
       not pinned although the logic bench needs version 2.
     - Blocker for the first command on a fresh machine.
     - ``make setup`` and ``.ci/run`` build a virtual environment under ``build/`` (with apt's
       ``python3-venv`` where it is missing) and put its ``bin`` first on PATH, because the benches call
       ``python3`` by name. The tool check includes magic, netgen, KLayout and OpenROAD, the packages'
       major versions are pinned, and the time report's trap is set before the install.
     - ``.ci/run`` with the system's ``python3`` and an empty HOME, as CI runs it.
   * - SR-6
     - The power row will not hold once the gates are in. The 46.74 mW at tt leave 1.26 mW for four lane
       gates and the logic (0.6 mW planned), and a gate stage that drives the sampler load after the
       converter's own output inverter adds about 0.25 mW a phase, about 4 mW in all, so about 51 mW. The
       feedback path takes 4.53 mW where the plan gave 1.2 mW. Its dummy converter, which only has to load the
       Q route as the feedback converter loads I, carries two whole inverter chains, and the feedback
       converter's chains are sized for a sampler that they do not drive.
     - Serious: the binding row at risk.
     - The gate takes the place of the converter's output stage (SR-1, not built yet). The feedback
       converter ``qconv_fb`` has no OB chain, a passive replica of that chain's load in its place, and an O
       chain sized for the divide-by-16. The dummy ``qconv_dummy`` keeps the converter's input (SR-13). Both
       are leaves of their own, schematic and not drawn. The feedback path draws 1.90 mW at tt and the loop
       45.22 mW (clean-clone CI run of 5e8c583). The leaves carry no wire estimates, and with the drawn lane
       converter's wiring a node the feedback converter stops switching at ss_hot (open item
       ``feedback_wire_estimates``).
     - Quad bench, ``fb_power`` (row ``feedback_power``, at most 2.0 mW at tt); the loop bench's power row.
       The gates' share waits for the gate (SR-11).
   * - SR-7
     - The QR-4 row above still said that the held VCO's gates sit on kit tie cells, the scheme that was
       dropped. The README's figures on joining the extracted fingers (11 % more gate-drain capacitance, a
       quad bench five times slower) named no run. ``well_diode_placement`` was marked as a fault of
       ``signoff``, although the PDK gives ``ddnwpsub``, a part of its ``isolbox``, no symbol and ``signoff``
       accepts ``isolbox``. ``control_floor`` cited an older run than the README.
     - Minor.
     - QR-4 says what ``vco_held`` does, the finger-join figures are removed from the README, the open item
       ``well_diode_placement`` gives the n-well junction as a hand estimate in the ``vco`` level, and
       ``pll:spec:control_floor`` cites the run that the README's table names.
     - The QR-4 row; the README's section on the drawn cells; the open items ``well_diode_placement`` and
       ``pll:spec:control_floor``.

Review of plan revision 5
-------------------------

Revision 5 of the plan takes up SR-1 to SR-7. Its review read it against the specification and ran small decks:
a gate of kit cells at ss_hot and ff_cold, the 2-input output stage with 40 and 120 mismatch instances, the
converter's pin with and without its chains at three corners, and the quad deck with a dummy that keeps only
its input. The plan's gate rows were amended from SR-8 to SR-11.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-8
     - The enable reaches the gating stage while the phase is high. With two kit flops on CKI, four kit
       latches chained I, Q, Ib, Qb (62.5 ps apart) and a NOR stage into 42 fF, driven by ideal 4 GHz clocks
       with 25 ps edges, the synchroniser's output at ss_hot comes 214 ps after CKI and the I latch's 92 to
       119 ps into I's 125 ps high half, a pulse of 43.0 ps (17 %). At ff_cold the Q latch changes 47 to 66 ps
       after CKI while Q rises at 62.5 ps, giving pulses of 28.2 to 37.3 ps (11 to 15 %). At 4 GHz the
       synchroniser has about 36 ps left to resolve at ss_hot.
     - Blocker for ``lane_pulse`` as first planned.
     - Not built yet. The synchroniser runs at a low rate with one retime a phase, and each latch's clock to
       output plus the enable pin stays well under 62.5 ps at ss_hot (the project's own fast latches, or
       latches clocked from an earlier node of the chain).
     - The gate bench, which is not built yet: the enable's arrival swept across a cycle at every corner.
   * - SR-9
     - "A NAND or NOR" with a latch transparent in the phase's low half does not work for the NAND. A NAND
       held high must change its enable while its output is high, so that pairing cuts the low pulse (98.1 ps,
       39 %, at tt after the enable, and anywhere from 0 to 50 % by the enable's arrival).
     - Serious.
     - Not built yet. A NOR held low with its latch transparent while the phase is low (or a NAND with its
       latch transparent while the phase is high), stated once for every phase.
     - The gate bench, which is not built yet.
   * - SR-10
     - On a stopped route the gate cannot close while the clock still runs. lor is computed on clk_fb2,
       vco_dead follows 8 cycles of reference/2 without a feedback beat, and lane_en falls 80 to 100 ns after
       the stop, while the converter's last crossing comes 1 to 18 ns after it. The falling enable then waits
       on the stopped CKI, and the first pulses of a restart pass.
     - Serious for the clock-stop case of SR-1.
     - Not built yet. A missing-pulse detector on the lane's clock closes the gate without the clock and holds
       it until the synchronised enable has counted clean cycles.
     - The gate bench, which is not built yet: clock stop and restart.
   * - SR-11
     - A gate of kit cells adds 0.18 mW a lane for two flops at 4 GHz, 0.29 mW for four kit latches (their
       clock pins not counted) and 0.12 (NAND) to 0.18 mW (NOR) an output for a 2-input stage into the
       sampler load, so 49.2 to 50.1 mW at tt after the feedback path's savings, against 48 mW. The 2-input
       output stage also adds about 10 ps of rise delay and moves the rising-edge σ of the last two stages
       from 0.664 to 0.77 to 0.82 ps (120 instances, suggestive only).
     - Serious: the binding row.
     - Not built yet. The gate has a budget of 0.35 mW a lane (gating one or two stages earlier, the project's
       own latches, a low-rate synchroniser), and the lane converters give back the rest if needed.
     - The loop bench's power row with the gates in it, once the gate is built.
   * - SR-12
     - Splitting the converter into a gated lane converter, a feedback converter and a dummy changes what is
       drawn and signed off. One layout cell, both configurations, the quad and lane decks and the pin deck
       all name ``qconv``, and if the gating stage left the drawn cell, the quadrature rows would no longer
       extract the whole edge path.
     - Serious.
     - The lane converter stays the drawn cell ``qconv`` in both configurations. The feedback converter
       ``qconv_fb`` and the dummy ``qconv_dummy`` are leaves of their own, listed as not drawn, and each pin
       measurement measures its own variant.
     - The divider's configuration and the quad bench, which hold the drawn ``qconv`` in every lane.
   * - SR-13
     - A dummy that keeps only its input reads 5.2 % more capacitance and 7.3 % more conductance than a whole
       converter at tt (18.98 against 18.04 fF, 159.9 against 149.0 µS, and 0.64 and 1.25 fF more at ss_hot
       and ff_cold), because its drains swing 0.809 V instead of 0.622 V. The quad deck then puts Q 0.15°
       late (error 0.248 to 0.350° at tt, 0.235 to 0.336° at ff_cold).
     - Minor.
     - The dummy keeps the feedback converter's input stage and its first coupling capacitor with a passive
       stand-in for the first inverter's input, so that its pin matches the feedback converter's.
     - The quad bench prints the pin capacitance and conductance at 4 GHz of ``qconv_fb`` and
       ``qconv_dummy``, rows ``dummy_pin_capacitance`` and ``dummy_pin_conductance`` (at most 2 % apart);
       ``quadrature_corners``.

Run at the crossings
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - XR-1
     - At ss, −40 °C, 1.14 V the feedback converter's inverters sit below threshold; FB miscounts at 8.68 GHz (hand run, schematic converter).
     - Blocker: the search's top band.
     - Mirror-loaded input pair, 1.5 times the tail.
     - Rows ``feedback_count_cold`` to ``lane_high_cold``; ``make crossings``.
