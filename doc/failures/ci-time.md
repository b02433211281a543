# CI run time over the 30 minutes aimed at

## Seen
The clean-clone CI run of a812b20 (8 cores, empty HOME) spent 4060 s in the specification check. Each bench
run printed its wall time and the CPU time of its ngspice processes:

| bench | tt, wall / CPU (s) | ss_hot, wall / CPU (s) | ff_cold, wall / CPU (s) |
|---|---|---|---|
| vco | 2399 / 2017 | 1509 / 1909 | 1266 / 1768 |
| pump | 2928 / 1858 | 3231 / 2292 | 4060 / 3200 |
| model | 1457 / 1083 | 1366 / 1036 | 2480 / 1933 |
| loop | 1849 / 3674 | 1502 / 2204 | 1688 / 3039 |
| quad, 3 corners and 20 samples | 1696 / 1372 in all | | |
| logic | 78 wall | | |

The one-minute load average read 13.2, 16.7 and 14.0 on 8 cores at 21, 31 and 41 minutes into the run, and
9.1 at 51 minutes.
The pump bench at ff_cold ended the check. There the DC sweeps of the pump currents failed on their first
convergence settings (up three times, down twice) and the operating points of both offset runs at 0.72 V
failed on five settings each, and each ran again. At tt every one of the ten operating points of its
transient runs failed on the first setting once; at ss_hot none did.

## Cause
The vco, pump, model, loop and quad benches need about 27 400 CPU seconds of ngspice together (the window
and logic benches print no CPU time and are not counted), against 14 400 in 30 minutes on 8 cores, so the run is
set by the work and not by the order of the runs. signoff starts the runs in the order of the
specification's rows (vco, pump, model, then loop), eight at a time, so the loop bench starts about 22
minutes in; starting it first would not shorten a run that keeps every core busy. The faults then run the
model bench and the logic bench again on patched copies.

## Attempts
Recorded in the note on the loop bench's run time and kept: KLU in every transient, a shorter preset and
pre-run, one transistor pre-run shared by the 10-cycle and 40-cycle runs, a settling run sized by the
model. Recorded in the model bench: every eighth band first and only the serving bands in full, against
all 64 bands at about 9 s of CPU a point. Each CI run since then still took 67 to 87 minutes:

| clean-clone CI run of | specification check (s) | faults (s) | whole run (s) |
|---|---|---|---|
| 1374df3 | not kept | not kept | about 4000 (67 minutes) |
| 1020700 | 3510 | 902 | about 4500 |
| 41461f5 | 3963 | 1018 | 4987 |
| 417910a | 3544 | 1110 | 4671 |
| a812b20 | 4060 | 1140 | 5208 |

## Attempt in the rework of the benches
Every ngspice run now takes a slot of one pool of `nproc` lock files, the loop bench's chain at typical up to
its 40-cycle run first. No bench holds a wall-clock limit, and only a logged convergence failure is retried.
The benches were cut where a figure allowed it: the VCO bench starts each band from a settled state and dropped
its inner-well and pushing runs, the model bench measures the bank and well in one tuning run with a 1/f² fit,
and the pump bench takes its floor from one operating point, both lags from one run and 8 ns catch runs. The
review's repairs added cost back: the pump's offsets are now taken with the VCO running over 12 cycles at three
levels, and the VCO bench waits 1.05 ns before each frequency window so that its halves agree within 50 ppm.

A clean-clone rehearsal of e0f2a92 on 8 cores gave:

| bench | tt, wall / CPU (s) | ss_hot, wall / CPU (s) | ff_cold, wall / CPU (s) |
|---|---|---|---|
| vco | 2592 / 885 | 2718 / 1074 | 2587 / 898 |
| pump | 2305 / 1698 | 2297 / 2220 | 2550 / 3048 |
| loop | 2411 / 3551 | 2757 / 2243 | 2775 / 2457 |
| quad, 3 corners and 20 samples | about 1400 CPU in all | | |

Wall times include the wait for a slot, since every bench run starts at once. The CPU sum was 20 517 s over
43 bench runs and the whole run 2923 s. Its model bench stopped at its first step on a name that the VCO
bench's rework had removed, so its runs (about 300 s of CPU a corner, twice with the fault) are missing from
the sum; the model bench now carries its own bank timing.

## Attempt in the second pass over the benches
Each bench now prints every ngspice run's wall and CPU time, so the cost of each run is in its log. Kept:

- quad: a 3 ps step instead of 1 ps, since the VCO stand-in is an ideal sine (every lane spacing within
  0.01° of the 1 ps run at each corner), about 20 s of CPU a run instead of 51 to 67 s.
- vco: frequency windows 0.6 ns after the settled start instead of 1.05 ns (frequencies within 30 ppm of
  the old windows, halves still checked at 50 ppm), and the ss_hot start run at a 7 ps step.
- pump: the spur run with the VCO's tail off at the pump's 20 ps step (spur 0.2 to 0.5 dB from the
  running-VCO run), KLU in its transients, DC sweeps that stop at a failed operating point instead of
  running on behind ngspice's transient fallback, and current sweeps that stop on the measured levels.
- loop: no band tie cells beside the behavioural clock, and the transistor pre-run's first convergence
  setting by corner.

Tried and not kept, each with a note: a settling run without its 10 ps step limit or at 12.5 to 20 ps
(the phase error moved 0.12 to 1.3 ps a cycle), a shorter preset, the loop's block figures from the
model bench's tuning run (the model's agreement with the 40-cycle run went from 3.59 % to 5.58 %), VCO
bands sharing a deck, and offset runs without their skipped cycle.

The clean-clone run of 5771729 on 8 cores (empty HOME) ended SIGNOFF OPEN with both faults caught:

| bench | tt CPU (s) | ss_hot CPU (s) | ff_cold CPU (s) |
|---|---|---|---|
| vco | 664 | 774 | 665 |
| pump | 1158 | 1255 | 1353 |
| model | 236 | 246 | 299 |
| loop | 3070 | 1944 | 2035 |
| quad, 3 corners and 20 samples | 490 in all | | |
| logic, window | 102, and 10 over the window's corners | | |
| faults (model at 3 corners, logic) | 1043 in all | | |

The CPU sum was 15 344 s over 43 bench runs and the whole run 2454 s. The pump's three offset runs with
the VCO running cost 274 to 287 s each, and the loop's settling run about 1000 s and its 10-cycle run about
415 s a corner. The loop benches at ss_hot and ff_cold ended the specification check at 2217 s, after
about ten minutes in which fewer than three cores were busy, because their settling runs had waited behind
the other benches' long runs. The settling run's chain now takes the pool's second priority.

The clean-clone run of befd8ec, which holds that priority and nothing else new, gave every figure of the
run of 5771729 to its last digit, with a CPU sum of 15 507 s and a whole run of 2209 s (specification check
2008 s, faults 192 s). The loop benches then ended at 1330 to 1652 s and the VCO benches, whose short band
runs wait behind every long run, ended the check at 2006 s. With about 15 500 s of work on 8 cores the run
cannot end much before 1950 s in any order.

## The floor that the rows set
The clean-clone run of 6414537 (every figure as in the runs above) printed each ngspice run's CPU time. Summed
over the runs that a row or a review repair fixes in simulated time and step, with nothing else:

| runs | what sets them | CPU (s) |
|---|---|---|
| 40-cycle run at tt | loop_tt, loop_tt_count, model_agreement_tt: 40 cycles on transistors from 100 ps | 1537 |
| three settling runs | lock_hold, model_agreement: a 50-cycle hold window past settling, at the 10 ps step (two failure notes) | 3117 |
| three 10-cycle runs | lock_count, lock_sign, lock_sign_direction: ten cycles on transistors at every corner | 1419 |
| nine offset runs | static_offset, repair CR-12: three wells, VCO running, 12 cycles | 3314 |
| 384 band runs of the VCO bench | junction_forward, oxide_stress: every band at both well ends | 1874 |
| the model bench at three corners under pump_mirror_half | the fault's row, bandwidth_low, at its corners | 717 |
| sum | | 11 978 |

That run's whole sum was 16 715 s, with the machine busy at its start; the whole sum of the run of 5771729
was 15 344 s. Without any block run, pre-run, model, quad or logic bench, the fixed runs alone exceed 10 000 s
by about a fifth. Each of the larger ones was tried shorter or coarser in the three attempts above,
and every try that moved a figure was not kept: the step and edge of the settling run (notes on the free step and the paced edge), the preset (note on
the preset time), the window settle of the band runs (notes on the window settle and the shared deck), and
the offset runs' skipped cycle (note on the running skip). Meeting 10 000 s needs a cheaper simulation of
the same rows (for example a settling run whose front end is not evaluated at every 10 ps point) or a
different plan for the rows, not another cut of the benches.

## Later run
The clean-clone run of 6e984cb added the quad bench's converter deck (about 90 s of CPU a corner), its
stopped-clock run at every corner and two band-search runs at ss_hot, and a divider with wider latch pairs
and tails. It summed 18 396 s over 43 bench runs in 2643 s. The VCO and pump benches, whose circuits and
decks did not change, took 839 / 972 / 861 and 1400 / 1493 / 1696 s of CPU at tt / ss_hot / ff_cold against
664 / 774 / 665 and 1158 / 1255 / 1353 s in the run of 5771729, with the same figures, so the same work took
about a fifth more CPU in this run.
The clean-clone run of 4f571fb, which changes only comments, dead code and an equivalent condition, gave
every figure of that run again with a CPU sum of 16 989 s in 2433 s.

## Idle load taken out (review after the benches' rework)
The review found that the floor above still held transistors that no figure of their runs reads. Two cuts:

- The bank's gate logic is split into `bank_seq` (the kit delay cells and ORs that order a bit's change, 276
  MOS) and `bank_drv` (the gate drivers, 120 MOS). Every run whose bits never change simulates `vco_held`, which
  keeps the drivers and feeds their delayed inputs with the bit itself, where the delay chain settles; the VCO
  bench's bit-clearing run and the model bench's tuning run keep the whole `vco`. Holding the gates on kit tie
  cells instead moved band 0 by 540 ppm (failure note: VCO bank gates held by tie cells). With the drivers kept,
  a VCO bench at tt gave every figure of the clean-clone CI run of dfbdedf within its fourth digit. The loop's
  power row adds the sequencer's draw at rest from its own operating point (5.8 nA at tt, 0.007 µW).
- The settling run leaves out the control window and the VCO's bias and tail, whose outputs no figure of that
  run reads, and loads VCTRL, VREF and VCO_EN with their input loads, measured in the loop bench at its corner
  (an AC run at 10 MHz, a series resistance and capacitance a pin; an input with gain behind it keeps its
  capacitance alone). The half-rate flops stay. Taking them out too, with their clock inputs as measured loads,
  moved the first cycle's phase error by 0.65 ps and the whole trajectory by up to 1.08 ps against the whole
  front. The comparison, the same settling deck at tt (schematic front, behavioural clock fitted in one
  loop-bench run) with the whole front and with the cut one, 282 cycles from 100 ps:

| front | largest difference a cycle | cycle | error at the end |
|---|---|---|---|
| whole (window, flops, VCO bias, seven logic inputs) | the reference | | −5.769 ps |
| without window, flops, VCO bias and logic inputs | 1.079 ps | 107 | −5.171 ps |
| the same with the VCO's bias and tail back | 1.078 ps | 107 | −5.171 ps |
| without window and VCO bias, flops and three logic inputs kept (kept) | 0.562 ps | 32 | −5.799 ps |

  The kept front misses the 0.5 ps aimed at by 0.06 ps, in the first swing of the settling; that stands in the
  open items (`settle_front_match`). Its run took about 600 s of wall time against about 800 s for the whole
  front, on a machine shared with other runs.

The clean-clone CI run of 8bb5b62 (8 cores, empty HOME), the first with both cuts, took per bench:

| bench | tt CPU (s) | ss_hot CPU (s) | ff_cold CPU (s) |
|---|---|---|---|
| vco | 424 | 495 | 438 |
| pump | 813 | 836 | 833 |
| quad, with its own VCO runs for the drive | 313 | 426 | 326 |
| model | 313 | 320 | 342 |
| loop | 2507 | 1612 | 1656 |

Its CPU sum was 13 778 s over 69 bench runs, faults and the drawn divider's configuration included, in 2013 s
(the same checks took 20 263 s in 2997 s in the run of dfbdedf). In that run the drawn divider's configuration
did not find the VCO cells that its drive needs and ended after 16 s, so its sum lacks the drawn divider's
quad runs (about 1400 s of CPU in the run of dfbdedf).

What the rows fix and what was idle: of the floor table above, the band runs, the offset runs and the 10- and
40-cycle runs carried the idle delay chain, and the settling runs the idle window and bias. The same runs in the
run of 8bb5b62: VCO bench 424 to 495 s a corner against 847 to 893 s in the run of dfbdedf, pump bench 813 to
836 s against 1489 to 1697 s, loop bench 1612 to 2507 s against 2397 to 3733 s.

## Status
Open (`ci_time`), after the three attempts above and the cut of the idle load, and printed as unmet. The
clean-clone CI run of 99fc562, which adds the drawn divider's quad runs to the run of 8bb5b62, summed 14 719 s
of CPU over 69 bench runs in 2222 s on 8 cores: vco 369 / 443 / 395 s, pump 840 / 769 / 837 s, quad 255 / 355 /
277 s, model 279 / 280 / 320 s and loop 2448 / 1537 / 1584 s at tt / ss_hot / ff_cold. What remains is mostly
simulated time that the rows set: the 40-cycle run (1096 s), three settling runs (705 to 872 s, most of it in the
PSP model's evaluation at the 10 ps step that the behavioural FB edge needs), three 10-cycle runs (about 350 s
each), nine offset runs with the VCO running over 12 cycles (about 190 s each), the 128 band runs a corner of
the VCO bench, and the drawn divider's configuration, which runs the quad bench's lane phases again on the same
extracted cells at every corner and over 20 samples.

The clean-clone CI run of 5e8c583 summed 14 684 s over 69 bench runs in 2401 s on 8 cores, with a hand run of
the loop bench on the same machine for its first 13 minutes. The quad bench at ss_hot now also runs five
mismatched feedback paths (about 290 s) and took 684 s; the loop bench took 2423 / 1479 / 1567 s at tt / ss_hot
/ ff_cold.
