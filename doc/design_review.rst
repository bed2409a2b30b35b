Design review
=============

The plan was reviewed before design work by passes that saw only the specification and the plan, and it was reviewed a second time later by reading. Each finding below gives its failing case, its severity, the fix, and the test or run that covers it. A run marked pending is listed in ``signoff/pending`` until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Icp 200 uA, C1 25 pF, C2 = C1/15 and a third pole at 5 fc give 47.6 deg of phase margin and 6.1 MHz of closed-loop bandwidth once the third pole and the half-period sampling delay are counted.
     - high
     - Crossover 1.9 MHz, Icp 125 uA, C1 about 53 pF, C2 about C1/25, third pole at 12 fc or more.
     - ``tests/test_loop_model.py`` (a loop with a known closed form, and the delay's phase), and the model bench's rows bandwidth_min, bandwidth_max and phase_margin at every corner.
   * - A binary band search brackets the target, so the kept band can sit S + eps below it, and at the slow corner with a 200 MHz reference vctrl rails at 0.9 V.
     - high
     - A count of W or more keeps the trial bit, vhold sits above mid window, and the fine range is budgeted as R >= S + eps + 2M (3.0 % at the slow corner). Code 0 is counted when the search ends there.
     - vco bench figure ``fine_range_pct`` at every corner, and the logic bench cases at band boundaries, end codes, 195 and 200 MHz.
   * - A typical span of 5.95 to 6.70 GHz misses band_high by 62 MHz at the slow corner and band_low by 72 MHz at the fast corner when the tank moves 10 %.
     - high
     - The typical span is 5.85 to 6.80 GHz, with 0.5 % for the bank's wiring.
     - vco bench rows band_low, band_high and band_overlap at every corner (schematic bank). The extracted bank is pending.
   * - Kvco over the window at +-20 % makes the bandwidth spread 2.43, and bandwidth_min falls to 1.84 MHz.
     - high
     - A segmented varactor holds Kvco to +-12 %, and the pump current is a V/R current on rppd, for a spread of 2.06.
     - vco bench figure ``kvco_mhz_per_v``. The bandwidth rows and the crossings run are pending.
   * - 2 us of the whole transistor loop at 50 points a cycle is estimated at 17 to 107 minutes, over a bench's time-out.
     - high
     - The run starts in lock conditions with a 50 ps phase error. The whole deck runs at tt alone for 0.24 us, and slow and fast use a settling run with fitted oscillator and dividers and ten transistor reference cycles started in lock.
     - loop bench figure ``cpu_s``, and the wall and CPU times printed by ``.ci/run``.
   * - A two-bit select crossing domains passes through a third mode in 8 to 32 % of changes and leaves 78 ps pulses.
     - high
     - Bundled data. The register block sets div_sel, waits two cycles and toggles div_req, and postdiv captures div_sel only on its own synchronised copy of div_req.
     - The outclk bench, with the select bits skewed by 50 ps and the request at three phases of the output clock. Its mode_switch row is still missed by the post-divider's mux (see ``doc/failures.md``).
   * - A loop railed 0.24 % off frequency reads 32 or 33 in every 32-cycle window and shows lock.
     - high
     - Lock is judged from a running difference between fb_half edges and logic cycles.
     - The logic bench case with a 0.24 % frequency error.
   * - C1 ten times too large raises the phase margin, and a bank switch on the wrong code line moves no end band, so two planted faults would not fail.
     - medium
     - The filter fault is planted on C2, and the bank fault lives in the bank's own analog configuration, where it fails lvs.
     - The [[fault]] entry ``signoff/faults/filter_c2.patch`` on the model bench's phase_margin row. The bank fault is pending with the drawn bank.
   * - The jitter budget leaves out R3, which adds 0.2 to 0.35 ps.
     - medium
     - R3 has a 0.3 ps line, and the total is 0.8 ps.
     - The jitter bench's figures by source at the slow corner (``jitter_r3_ps`` among them).
   * - A 192-cycle search window makes the lock time 11.7 us.
     - medium
     - The window register offers 96 and 128 only, and lock time is stated at 96.
     - The model bench's lock_time row and the logic bench cases window_96 and window_128.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The band is searched once. A part calibrated at -40 C and warmed to 105 C drifts by about 1 %, more than the fine range keeps in reserve, and vctrl can leave the window.
     - high
     - The plan now budgets D at most 0.4 %, a varactor bias with a temperature slope, a tail reference flat over temperature and a vhold that follows the drift (see the review of the revised plan below). The vco bench now runs at the tail code that the amplitude calibration picks (20 at every corner), where the fixed code drifts 0.15 to 0.37 % and the fine range is 1.9 to 2.2 % (schematic, signoff sim of each corner with the 1.48 nH coil). vhold now falls 0.3 mV/K and sits at 0.49 to 0.60 V, at or below mid window rather than above it as the plan has it, because the gain falls toward the top of the window and the misses are all on the upper side. The fine range is still too small for the budget, so the row is still missed.
     - vco bench row ``tuning_headroom`` and figure ``drift_pct`` at every corner; both are listed in ``signoff/pending``.
   * - Reset returns div_sel to /1 but not div_req, so postdiv can keep /4 while the register reads /1, and at power-up its captured mode is arbitrary.
     - high
     - postdiv's captured select resets to /1 from rst_n. The register block must also toggle div_req once after every start-up wait.
     - postdiv reset to /1 in its netlist, and the logic bench case divider_writes.
   * - At the slow corner the search counts code 0 at vhold, about 1.5 % below the top of its range, so a good part reads 95 and sets cal_fail.
     - medium
     - At code 0, cal_fail is set only when the count is short by more than the band's upward fine range can correct, as at code 15.
     - Logic bench cases that end the search at code 0.
   * - A running lock difference has no restart, so after a slip of four counts lock never returns, while a per-window restart misses a loop 1 % off.
     - medium
     - The difference is zeroed when the pump is enabled, at lol_clear and each time it reaches +-2, and reaching +-2 clears lock and restarts the four-window count.
     - The logic bench case with a slip of eight reference cycles and relock.
   * - The pfdcp bench names no control voltage, so a run at 0.6 V passes while vctrl near 0.9 V at 1.14 V supply gives about 30 ps.
     - high
     - The pfdcp bench, with its mismatch samples, runs once for each control voltage of 0.3, 0.6 and 0.9 V, which signoff gives it, and each is judged on its own.
     - pfdcp bench rows spur, phase_error and phase_error_mismatch at each control voltage, all met.

Review of the first closed loop
-------------------------------

The first transistor loop was reviewed after it locked at three corners, by reading the netlists, benches and pending list and by rerunning single decks with elements removed one at a time.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At slow, -40 C, band 15, 0.3 V and tail code 31 the gm margin is 0.83 and a kick decays in 2.6 ns. The tank loses 2.90 mS (coil 1.84), an effective Q of 6.4, and the Colpitts ceiling is only 1.22 times that loss.
     - high
     - Non-coil loss at most 0.5 mS, about 3.8 mA per core at the start-up code with gm under 0.8 of its optimum, coil kept at 1.5 nH. The coil is now 1.48 nH, so that the top band clears band_high at the calibrated tail code.
     - startup bench row ``startup`` at band 15 at -40 and 105 C of every corner, with the figures ``conductance_ratio``, the loss by element at band 15 and at 6.4 GHz (``loss_*_ms``) and the start-up transient at slow and -40 C (``swing_*_v``). The row is still missed and is listed in ``signoff/pending``.
   * - A fixed code drifts 1.47 to 1.62 % over -40 to 105 C and 1.14 to 1.26 V, so a band searched cold and run hot leaves the window.
     - high
     - Supply-independent varactor bias with a temperature slope, a tail reference flat over temperature, amplitude calibration before the search, D at most 0.4 %.
     - vco bench row ``tuning_headroom`` at every corner, with the search rule's band chosen at one temperature and supply end and run at the other. Still missed and listed in ``signoff/pending``.
   * - The replica amplifier carries the idle imbalance, and its 15 to 36 mV offset on 0.2 pF of switch-side capacitance sets -36 to +76 ps of static phase error.
     - high
     - The amplifier servoes the source current and carries no static current, reset overlap about 150 ps, switch-side nodes at most 0.1 pF.
     - pfdcp bench row ``phase_error`` at 0.3, 0.6 and 0.9 V at every corner, and the planted replica fault.
   * - The mismatch statistic was taken over the worst of three control voltages, which mixes two groups of samples.
     - high
     - Each control voltage is a run of its own and is judged on its own.
     - pfdcp bench row ``phase_error_mismatch`` at 0.3, 0.6 and 0.9 V, 20 samples each.
   * - A change from /1 to /4 sums both paths while the enables ramp, and leaves a 15 ps runt (0.175 of the half period). Reset swaps paths asynchronously.
     - high
     - A CML clock gate on each path with its enable retimed on its own clock, a parked pair that holds the output low, a break-before-make sequence clocked by /4, and reset through the same sequence.
     - outclk bench row ``mode_switch`` through every change and reset, select bits skewed by 50 ps, request at three phases. Still missed with the first post-divider.
   * - In /4 at fast the post-divider's output sat at 0.32 V, outbuf's tail near 0 V, and the output swung 0.18 V.
     - high
     - Output loads to vdd, and an input stage in outbuf.
     - outclk rows ``output_swing_div1``, ``output_swing_div2`` and ``output_swing_div4``.
   * - A whole signoff run needs 270 to 330 CPU minutes, over CI's 120 minutes on a 2-core machine, and the whole-deck loop run timed out on a slower machine.
     - high
     - Whole deck at tt alone, cut to about 0.4 us, the two-run replacement at slow and fast, mismatch samples that measure only their row, 180 CPU minutes in all.
     - loop bench figure ``cpu_s``, and the CPU and wall times that ``.ci/run`` prints in a run held to two cores. The whole deck at tt runs for 0.24 us, and the pfdcp bench leaves out the spur runs where the pump finds no zero of its net charge, as in every run of its fault. The CI run of commit fef941f, held to two cores with no other work on the machine, took 83 minutes of wall time and 145.1 CPU minutes (8658 s user and 47 s system), within the 180 minutes; no bench run took more than 1305 s of CPU (the loop bench at tt, 1149 s of it in the whole-deck runs). Met.
   * - The pfdcp bench used typical-corner varactor capacitance, the loop bench went on after its preset tries, the vco bench counted bands that ring down, the runner's abort check had no test, and the divider's upper toggle frequency at slow was not bracketed.
     - medium
     - Measure at the corner, stop when the tries are spent, count a band only while its swing holds, test the runner on failing decks, sweep the divider's sensitivity at slow.
     - pfdcp rows at every corner with the varactor measured at the corner, ``tests/test_spicerun.py`` and ``tests/test_loop_bench.py``. The vco bench counts a band only while its swing holds (``tests/test_oscillator.py``), and the startup bench sweeps div2_cml at the slow corner up to 7.5 GHz (figures ``div2_least_swing_*_v``).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At the slow corner the reference lands on codes 0 to 3, where a unit steps 0.85 %, and R >= 0.85 + 1.04 + 2M + 2D + 0.6 = 3.9 % exceeds the 3.0 % budget.
     - high
     - The varactor bias's temperature slope is required, vhold follows the residual drift so D counts once, D at most 0.4 %, R at least 3.2 % at slow.
     - vco bench row ``tuning_headroom`` at every corner. Still missed and listed in ``signoff/pending``.
   * - With a tail flat over temperature, gm moves 25 to 35 % between the temperature ends, and cores sized cold read 1.4 to 1.6 hot.
     - high
     - The cores are sized at slow and 105 C.
     - startup bench row ``startup`` at both temperature ends.
   * - A tail calibrated cold at the fast corner loses 25 to 35 % of gm when heated, and the swing falls below target.
     - high
     - pll_amp_cal raises the tail by one code whenever amp_ok falls in lock, never lowering it there, and the code calibrated at one end must give the divider 1.5 times its least swing at the other.
     - startup bench row ``swing_hold`` at both temperature ends of every corner, and the logic bench case where amp_ok falls in lock.
   * - When the reference stops, clk_logic stops, and lock stays asserted while vctrl drains.
     - high
     - A watchdog clocked by fb_half clears lock and sets lol after 16 fb_half cycles without a toggle of clk_logic.
     - logic bench case with the reference stopped after lock.
   * - From /4 to /1 the park is released at a phase of the /1 clock set by two divider delays and a flop, and cuts the first pulse under 0.75 for 3/8 of phases.
     - high
     - The parked pair engages with the outgoing path's retimed disable and releases with the incoming path's retimed enable, each in that path's low phase.
     - outclk bench row ``mode_switch`` at every corner.

Review of the first corners run
-------------------------------

The findings on the start-up margin, the tuning headroom and the output path go with the later oscillator and output work. The two CPU findings are listed because the CPU time by bench that covers them is already printed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The oscillator runs of the vco, startup, model, outclk and pfdcp benches carry none of the 8 fF a side that pll_analog puts on tankp and tankn, so band_high at slow reads about 30 MHz high.
     - high
     - The tank's route is the subcircuit tank_wires in ``spice/pll_analog.spice``, which pll_analog and every oscillator run (``scripts/oscillator.py``) place.
     - vco bench rows ``band_low``, ``band_high`` and ``band_overlap`` at every corner, on the extracted bank.
   * - The bank is sized for a +-10 % spread, while the corners move the lowest band -1.8 to +1.4 % about tt, so band 15 sits at 5.72 GHz at slow, where the coil loses most.
     - high
     - Units of two thirds of the capacitance (2.86 um cap_cmim, 8 um switches), which put band 0 at 6.551 GHz at the top of the window and band 15 at 5.963 GHz at the bottom at slow (schematic with the tank's wire loads, ``signoff sim signoff/pll.toml vco --corner slow --schematic`` on commit 9da108f). The drawn bank at that size reads 6.486 and 5.937 GHz in the same run without ``--schematic`` (extracted).
     - vco bench rows ``band_low``, ``band_high``, ``band_overlap`` and ``tuning_headroom`` on the extracted bank, and startup bench row ``startup``.
   * - The whole run took 172 to 181 CPU minutes and 104 minutes of wall time on two cores, and the drawn bank's configuration, the flow and the behavioural view's test are still to be added.
     - high
     - A budget of 150 CPU minutes for a whole run, faults included, with every run other than the whole deck at tt within 10 CPU minutes a corner.
     - The CPU time that ``.ci/run`` prints (README, Set-up and use). The CI run of commit fef941f took 145.1 CPU minutes, within the 150; the outclk bench at fast (611 s) is still over 10 minutes a corner, and every other run is within it. The CI run of commit 9293afa took 232.0 CPU minutes and 133.7 minutes of wall time on two cores, with runs over 10 minutes a corner in the vco and outclk benches at every corner, the model bench at slow and the loop bench's settling and ten-cycle runs at slow and fast. Missed, in ``signoff/pending`` as cpu_budget.
   * - The per-bench times of the plan add up to more than its stated total, and the rule of 25 minutes for the tt deck and 10 a corner for every other run allows about 275 minutes.
     - high
     - An allocation by bench for the three corners, faults included, that sums to 144 of the 150 CPU minutes.
     - The CPU time by bench that ``scripts/cpu_report.py`` prints at the end of ``.ci/run`` against the allocation (table in the README, tests in ``tests/test_cpu_report.py``). In the CI run of commit fef941f loop, startup, pfdcp, the mismatch samples and the pump fault were within their allocations, and outclk (27.4 against 15 minutes), vco (22.6 against 18), model (15.1 against 12) and its fault (15.6 against 12) were over. In the CI run of commit 9293afa every bench but the pump fault was over its allocation (README, Set-up and use). Still missed.
   * - Core and tail flicker reach the phase through the gain of a 200 MHz tone, 4.8 times the settled pushing at slow, and the tone and impulse-sensitivity cross-checks are computed but never printed. A copy with the two-core factor dropped, the tone gains halved and the pump duty doubled passes every test.
     - medium
     - Flicker goes through one side's share of the settled pushing at the calibrated tail code, the jitter bench prints the cross-checks (``oscillator_isf_ps``, ``tone_isf_ratio``, ``low_tone_pushing_ratio`` and the pushing) beside the jitter, and the noise arithmetic has known-answer tests.
     - Row ``jitter`` at slow and ``tests/test_noise_sources.py``, where each of the three planted errors, applied to a copy, fails a test. The model bench at slow read 1.05 ps on commit 06e5a76 (model), against 0.52 ps through the tone. The tones and device noise are still at tail code 31 (``signoff/pending``, noise_calibrated_code).
   * - The loop bench compares the transistor step response with a loop built from the fitted run's own pump current, gain and filter, so a pure loop-gain error of 1.5 in the model reads 23.5 to 25.2 %, caught by 3 to 5 points.
     - medium
     - Compare with the model bench's own loop at the corner.
     - Built and run on commit e48306a (17.5 % at slow and 13.8 % at fast, extracted bank against model, and a model gain error of 1.5 or 1/1.5 reads 23.5 and 21.8 % in ``tests/test_loop_bench.py``), but the model bench's block runs inside the loop bench would put the two-core CI run over its wall time, so it is not in the bench yet. Open, in ``signoff/pending`` as model_agreement_model_loop.
   * - A div_sel write 36 cycles after a recal or reset release meets the div_req toggle that follows the start-up wait, so postdiv can capture any of the four codes.
     - high
     - A control write restarts the two-cycle wait and holds back a toggle due in that cycle.
     - The logic bench case divider_write_on_toggle, which writes div_sel on every cycle from 30 to 40 after reset and after a recal and checks postdiv's capture at the toggle edge (0 failures in 34 cases, logic bench on commit b3c60e2).
   * - Mutations that keep lock high through a recal, keep the calibrated tail through the start-up wait, or feed the Gray synchroniser from combinational logic all pass the logic bench.
     - medium
     - The recal pulse clears lock and returns the tail to full scale, and the Gray register's outputs feed the synchroniser directly.
     - The logic bench cases lock_low_at_recal and tail_full_in_wait, a tail monitor in every case, and a test in ``tests/test_rtl_lint.py`` that synthesises pll_ctrl with yosys and checks that each first flop of u_fb_count.u_sync_fb_gray takes its D input from a flop of the Gray register, and fails on a copy with a gate between.
   * - Switching the window from 128 to 96 after the search timer passes 95 wraps the 8-bit timer, and the step lasts about 350 cycles and keeps a wrong bit.
     - medium
     - The window and the margin code are taken once per calibration, at the end of the start-up wait.
     - The logic bench case search_written_mid_search (window 128 and margin 5 written in mid-search leave the search at 416 cycles and the tail at 15, and take effect at the next recal).
   * - A recal written as 0x04 also selects /1, and the host can read neither lock nor the codes in use.
     - medium
     - Every register reads back through the handshake (reg_write low, reg_rdata), register 5 holds the self-clearing recal and lol_clear, and register 6 is a read-only status register.
     - The logic bench cases register_read_back, recal_keeps_div_sel and status_bits.
   * - In lock, the host raises the margin and writes recal. The amplitude calibration adds the old margin and the band search latches the new one, so the tail register reads the least code plus the old margin.
     - medium
     - The window and the margin code are taken once per calibration, at the end of the start-up wait, before the amplitude calibration.
     - The logic bench case margin_written_in_lock (the tail reads 17 after margin 4 and a recal).

Review of the plan revised for the first corners run
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 50 ps phase step at tt excites a closed-loop pole near 0.49 MHz that carries about 0.44 of the step, so the 20 judged cycles of the 0.25 us whole-deck run see the error move by about 7 ps, and settling within 1 ps would take about 1 us.
     - medium
     - C1 starts at the offset that the model's state space gives for a start with no part in the slow mode (``model.loop.quiet_start``), counting the pump's idle spell before the first edge and the preset's read of the lock voltage, and the run is compared with the model's trajectory from the same state.
     - ``tests/test_loop_model.py`` (an overdamped second-order loop against its hand result, the swapped sign caught), ``tests/test_loop_bench.py``, row ``lock_typical`` and the loop bench's figure ``deck_model_error_ps`` at tt. The run of commit 4be29d2 at tt read 11.6 ps against the model's -0.13 ps from the same start, because the free run's oscillator still drifts through the lock run (``doc/failures.md``, Closed loop). Still open for that drift.

Review of the cuts in CPU time
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The pfdcp bench settles its pump runs 4 cycles and counts 1, while the zero of the net charge creeps with the slow servo, so 1.2 to 2.4 ps of creep could remain against the 0.9 ps margin of the mismatch row at 0.3 V.
     - medium
     - One run of 800 cycles of the worst mismatch sample at 0.3 V (``make pump-creep``) bounds the creep. It read 0.21 ps from the idle start, over the 0.2 ps allowed, so every pump run after the bench's first starts from the servo's settled state.
     - ``make pump-creep`` (0.21 ps from the idle start, 0.046 ps from the settled start, ``doc/failures.md``, Charge pump and detector), ``tests/test_pfdcp_bench.py``, and the pfdcp rows ``phase_error`` and ``phase_error_mismatch``.
   * - ``spicerun.Session`` discards what ngspice prints while it loads the deck, where an initial condition on a missing node is reported, so the startup bench's guard never fires in a session.
     - low
     - Every session command, the load included, fails on that warning, with one pattern in ``scripts/spicerun.py``.
     - ``tests/test_spicerun.py``: a real ngspice session on an R-C deck with a misnamed node, at top level or inside a subcircuit, must fail, a correct deck must load, and a stand-in that warns during a transient must fail.
   * - The preset of the ten transistor cycles accepts a free run within 300 ppm, and at slow they started 252 ppm off, outside the 200 ppm of the lock criterion.
     - low
     - The cycles' preset accepts 100 ppm with four tries. The whole deck keeps 300 ppm and three tries.
     - ``tests/test_loop_bench.py`` (a run at 150 ppm takes another try, a run never within 100 ppm stops after four), row ``lock`` at slow and fast with the figure ``cycles_preset_error_ppm`` (3.95 ppm at slow, loop bench on commit 77895d4).
   * - The vco bench prints a gain spread over the window of 24.5, 39.1 and 27.3 % in the band that holds 6.4 GHz against the +-12 % allocated, and at the calibrated tail code the bandwidth and phase margin rows are missed where the loop runs.
     - high
     - The re-biased varactor, the centred pump and the model bench at the calibrated code land together with the oscillator's rows. Until then the bandwidth rows are read at tail code 31, which the README and the datasheet state, and the pending row ``bandwidth_calibrated_code`` gives the figures at the calibrated code.
     - ``signoff/pending`` row ``bandwidth_calibrated_code``; later the rows ``bandwidth_min``, ``bandwidth_max`` and ``phase_margin`` at the calibrated code.
   * - The fitted loop's response to the 250 ps step is compared for 0.25 us, which at slow closes 25 to 50 ns after the model's peak.
     - medium
     - The response is compared over three peak times of the model loop, rounded up to whole reference cycles, and the bench prints the peak time and the window.
     - Row ``model_agreement`` at every corner with the loop bench's figures ``model_peak_time_us`` and ``response_window_us``, and ``tests/test_loop_bench.py`` (a loop twice as fast peaks at half the time, a response with no overshoot fails). The peak time is that of the model loop of the run's own gain, pump current and filter, 0.149, 0.181 and 0.140 us at tt, slow and fast, which gives windows of 0.450, 0.545 and 0.420 us in the CI run of commit 34c1ff9. The model bench's own loop peaks at 0.255 us at slow, which would give 0.765 us, so the window at slow is still under the 0.6 us asked for, until the comparison with that loop lands (model_agreement_model_loop). Open at slow.
   * - The injection and kick transient of the noise sources runs at 50 steps a cycle, where 100 steps moved the gains by 1 to 8 %.
     - medium
     - The transient runs at 200 steps a cycle, in the jitter bench at slow, which no fault reruns.
     - Row ``jitter`` with the figure ``noise_steps_per_cycle``, and the pair of injection runs that ``make noise-steps`` makes, run with ``scripts/noise_sources.py --steps`` from the slow-corner model run of commit c7b7c43: 200 steps differ from 400 by up to 6.0 % in the tone gains and 2.5 % in the kick harmonics at slow (``doc/failures.md``, Noise).
   * - The noise transient at 200 steps a cycle costs four times its 50-step run and the filter fault reruns the whole model bench, so the fixes of the pump's settling, the step window and the noise steps grow the run from about 140 to about 164 CPU minutes.
     - high
     - The jitter's runs in a bench of their own at slow that no fault reruns, the pump runs started from the servo's settled state, and the allocation derived again bench by bench within the two-core bound.
     - The CPU report that ``.ci/run`` prints against the allocation of the architecture (README, Set-up and use). The pump runs start from the settled servo. The jitter rows read the jitter bench at slow, which no fault reruns, and the model bench runs no noise (``signoff sim`` on commit 55336e5: jitter bench 1218 s, model bench 865, 764 and 924 s, beside other work). Both are still over their allocations, in ``signoff/pending`` as cpu_budget.

Review after the drawn bank, the flow and the behavioural view
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The two-core run of commit 9293afa took 134 minutes, over CI's 120, and the filter fault reran the model bench's three corners one after another, noise runs included, for 29 minutes of wall time.
     - high
     - The jitter rows read a bench of their own at slow (jitter.jitter_ps in the locked limits), so the model bench loses its noise runs, and every bench is held to an allocation in two-core CPU minutes, 150 for the spec check.
     - The CPU report that ``.ci/run`` prints. ``signoff sim`` on commit 55336e5, beside other work: jitter bench 1218 s at slow (jitter_ps 0.982, as the model bench read), model bench 865, 764 and 924 s. No two-core CI run since. Missed, cpu_budget.
   * - After a supply ramp, vrep stays over 50 mV from vctrl for tens of microseconds, and no rst_n hold is stated.
     - high
     - The datasheet states 80 us.
     - Row ``reset_hold``, 51.9 us at slow, -40 C (schematic, powerup bench, commit bcbc1e5).
   * - The behavioural view takes div_sel = 3 as /1, while postdiv decodes en4 = sel1 and divides by 4, so a chip-level simulation that writes 3 sees the wrong output frequency.
     - medium
     - The view decodes div_sel as the netlist does, and its testbench writes select 3 among the modes.
     - ``make behav`` and ``tests/test_behav_view.py``: select 3 gives 4.000 oscillator cycles a period, and a log that reads 1 for it fails.
   * - The crossings run the pump at 0.6 V alone, where the mirrors' headroom is least at the window's ends.
     - medium
     - The crossings run the pfdcp bench at 0.3, 0.6 and 0.9 V, the control voltages of its rows.
     - ``doc/crossings.md`` (commit d7b349d), and ``tests/test_crossings.py``.
   * - The datasheet's tank loss and divider sensitivity are those of the first bank, under the heading of the drawn bank's run.
     - low
     - The startup bench prints the loss by element and the divider's least swing on the drawn bank, and the datasheet takes them from a named run.
     - Startup bench figures ``loss_*_ms``, ``tank_loss_6g4_ms`` and ``div2_least_swing_*``, from ``signoff sim`` of commit 51e700c.
   * - ``make loop`` needs layout/vco_bank.mag, which is not committed, so the main job stops at once in a fresh clone.
     - high
     - ``make loop`` draws the bank first, as ``make test`` does.
     - The README's main job, run in a fresh clone of commit d7b349d with an empty HOME: exit 0 in 1642 s, lock met at tt, model_agreement 11.7 %.
   * - The view's lock time is compared with a constant copied from the run it was fitted to, and its lock flag check passes 128 cycles only through rounding.
     - low
     - The comparison computes the model's lock time through the model's acquisition from the loop the model bench printed, and the testbench counts clk_logic edges to the lock flag, allowing half a cycle.
     - ``tests/test_behav_view.py``: 8030.77 ns from the tt loop of commit 2dd5e37, a changed loop moves it, and logs with the lock flag a cycle early or late fail.

Review of the plan revised after the drawn bank
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - C2 ten times too large raises the jitter 1.75 times, to an estimated 1.15 to 1.29 ps once the noise is taken at the calibrated code, which passes, so a fault aimed at the jitter would have to rerun the noise runs.
     - high
     - The filter fault stays aimed at phase_margin, on a model bench that runs no noise, and its rerun is allocated 15 CPU minutes.
     - The [[fault]] entry ``signoff/faults/filter_c2.patch``: a patched copy of commit 55336e5 read phase_margin 26.7 to 30.0 deg at the three corners in 2180 s of CPU, one corner after another, beside other work (over its 15 minutes, cpu_budget).
   * - With ff transistors and wcs passives the top band reaches 6.401 GHz.
     - high
     - Off-bias resistors 40 um, whose body capacitance sat on every open switch.
     - Row ``band_high_fast_slow_passives``: 6.453 GHz (vco bench at that crossing, commit 9767b5a).
   * - The pfdcp bench fed fb the reference's ramp, and div_tspc's own fb edge moved the mismatch statistic to -27.60 ps.
     - high
     - fb through a copy of that stage, wider fb pmos, flops and servo pairs.
     - pfdcp rows phase_error and phase_error_mismatch.
   * - No stress_v was printed, so device_stress went unjudged.
     - high
     - The startup bench measures every sg13_lv terminal pair in band 0 at code 31 at both window ends.
     - Row ``device_stress``: 1.968 V at fast, 105 C (commit 51e700c), pending.
   * - The outclk bench drives one swing, while modes change at any swing between hold and start-up.
     - medium
     - A source with the tank's measured swing, common mode and resistance, run at both swings.
     - outclk rows mode_switch and output_swing_div1 to div4.
   * - At slow, phase_error_mismatch read -26.59 to +26.24 ps at 0.9 V, unjudged.
     - high
     - The pins clock the flops directly; the two input buffers are gone.
     - Row ``phase_error_mismatch`` at tt, slow and fast; worst +21.54 ps (slow, 0.6 V).
