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
     - Pump bench, ``icp_up_ua`` and ``icp_dn_ua`` at every corner. The model rows ``bandwidth_low``,
       ``bandwidth_high`` and ``phase_margin`` are not built yet.
   * - DR-2
     - A lock test that accepts a count of 64 ± 1 accepts an error of 1.56 %, twice the tuning of a band. A
       loop held at the clamp 0.3 % off frequency reads as locked and loss of lock never fires, so
       ``model.lock_us`` would time a flag rather than a lock.
     - Breaks lock detection, and ``cold_start`` can pass on a false lock.
     - Lock is judged from PHERR (UP or DN sampled 0.5 ns after REF). It is declared after 256 clean
       reference cycles with no slip of the running count. lol is raised on PHERR for 4 cycles in a row, on
       a slip or on window exit. ``model.lock_us`` is valid only with the model's phase error under 20 ps.
     - Logic bench around the model. Not built yet.
   * - DR-3
     - With the preset at 0.725 V only 0.34 of the well tuning lies above it. At ff_cold the band tunes
       0.70 %, the search residual lands lock near 0.85 V, and about 35 K of warming drives VCTRL to the clamp,
       so lock is lost.
     - Breaks lock after warm-up.
     - The drain junctions are sized for 0.8 % at ff_cold (about 420 µm² a side, leaving at most 0.45 pF of
       MIM in C2). The preset sits at the well voltage of mid-frequency. vctrl_win (0.62 and 0.83 V) and the
       CENTRE state step one band toward the middle.
     - VCO bench with the well at 0.6 and 0.85 V, ``tune_min_pct`` at ff_cold, and the preset taken at the
       mid-frequency well voltage. The warm-up case in the model with the logic is not built yet.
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
     - Logic bench around the model. Not built yet.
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
     - Logic bench around the model, and the gate bench for reference loss. Not built yet.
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

A second review of the revised plan found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CENTRE and loss of lock use the same vctrl_win thresholds, so a good lock has no margin for drift. A
       lock acquired at a VCTRL of 0.63 V drifts 11 mV to 0.619 V (a 3 MHz correction at 285 MHz/V), and
       vctrl_win raises lol although the loop is still locked.
     - False loss of lock.
     - CENTRE works on inner thresholds and lol is raised on window exit only at the outer thresholds near
       the clamp. Reporting window exit as a warning is the alternative. The choice is made in the logic.
     - Logic and vctrl_win. Not built yet.
   * - 2
     - Drawing the divider removes the lane-route load from its sign-off run. The lane routes (up to 300 µm,
       about 60 fF a wire, four lanes) were Cw* capacitors inside the leaf, and a drawn block loses them.
     - The extracted divider would be judged without the load it drives.
     - Cw* in a leaf hold only its internal wiring. Lane routes are R and C in the SPICE level above
       (pll_core) and in the quad bench, where they stay after extraction.
     - Lane routes in pll_core and in the quad bench.
