# Control logic (pll_ctrl)

pll_ctrl brings the loop up after reset and then watches it. It runs on clk_logic, the reference divided by two (97.5 to 100 MHz). A counter and a watchdog run on fb_half, the feedback clock divided by two, and register reads and writes arrive by handshake from the host clock domain. After reset the filter is held at vhold, the tail DAC is at full scale and the bank at mid code. The sequencer waits for the bias and the oscillator to start, calibrates the tail current at mid code, searches the band, and then releases the hold and enables the pump. Lock is judged from a running count of feedback edges against logic cycles.

The sequence counts are in `pll_ctrl_pkg.sv`, one `localparam int NAME = VALUE;` a line. The phase-domain model reads its lock time from these lines, so the names and the form must be kept.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| clk_logic | input | | reference divided by two |
| fb_half | input | | feedback clock divided by two, 100 MHz in lock |
| rst_n | input | asynchronous | reset, active low, released through a synchroniser in each clock domain |
| amp_ok | input | asynchronous | peak detector output, high when the swing reaches its target |
| reg_req, reg_write, reg_addr[3:0], reg_data[7:0] | input | host | register access request, write (high) or read (low), address and write data |
| reg_ack | output | clk_logic | access acknowledge |
| reg_rdata[7:0] | output | clk_logic | read data, valid when reg_ack rises and held until the next read |
| band[14:0] | output | clk_logic | bank units, thermometer (code k turns on units 0 to k-1) |
| tail[4:0] | output | clk_logic | tail DAC code |
| hold | output | clk_logic | filter held at vhold |
| cp_en | output | clk_logic | pump enable |
| div_sel[1:0], div_req | output | clk_logic | post-divider select and its toggle request |
| swing_sel[1:0] | output | clk_logic | swing target select from the amplitude register |
| lock, lol, cal_fail | output | mixed | lock, sticky loss of lock, calibration failure |

swing_sel has no input on the present peak detector and is left open in pll_analog.

## Modules

| Module | Clock | Function |
|---|---|---|
| pll_ctrl | | top, output registers for band and tail, override multiplexers |
| pll_seq | clk_logic | start-up wait and the order of the calibration steps, hold, cp_en, cal_fail |
| pll_amp_cal | clk_logic | tail search, margin, and the tail raise in lock |
| pll_band_search | clk_logic | four-step binary band search and the end-code checks |
| pll_fb_count | fb_half, clk_logic | Gray-coded counter of fb_half edges and its snapshot in the clk_logic domain |
| pll_lock_det | clk_logic | running difference, lock and loss of lock |
| pll_watchdog | fb_half | loss of the reference while clk_logic is stopped |
| pll_regs | clk_logic | register write handshake, register fields and the div_req toggle |
| pll_sync | any | two-flop synchroniser, used as a named instance at every crossing |

## Sequence

| Step | Cycles of clk_logic | Time at 97.5 MHz |
|---|---|---|
| reset release through the synchroniser | 2 | 0.02 µs |
| start-up wait | 32 | 0.33 µs |
| amplitude calibration, 5 steps of 12 | 60 | 0.62 µs |
| band search, 4 steps of 8 + W, W = 96 | 416 | 4.27 µs |
| band search with W = 128 | 544 | 5.58 µs |
| recount of code 0, when the search ends there | 8 + W | 1.07 µs |
| lock after pump enable, with no slip | 128 | 1.31 µs |

div_req toggles once after every start-up wait, with div_sel unchanged, so the post-divider always returns to the mode that the register holds. The search window and the tail margin are taken from the search register once per calibration, at the end of the start-up wait. A write to the search register during a calibration or in lock therefore takes effect at the next recal.

### Amplitude calibration

The start-up wait runs at tail code 31, which a recal restores in the first cycle of the wait. If amp_ok is low at its end, no code reaches the swing target and cal_fail is set. The calibration then finds the least tail code that keeps amp_ok high by a binary search from the most significant bit, with 12 cycles of settling per step, and adds the margin taken at the end of the wait (2 codes after reset), limited to 31. The bank stays at mid code (8) throughout, so the band search counts at the tail code that the loop will run at.

While lock is asserted, a low amp_ok raises the tail by one code and the next raise waits 12 cycles for the swing to settle. The code is never lowered in lock, so a die that heats after calibration keeps its swing. Only a recalibration or a reset returns the tail to full scale.

### Band search

Code 0 is the fastest band. Each step sets a trial bit, waits 8 cycles and counts fb_half edges for W cycles. A count of W or more keeps the bit, so the search ends on the slowest band whose count reached W. That band lies between 1/W below and one band step above the target at vhold.

The end codes are checked against the pull that a band's fine range gives beyond its own residual. PULL_COUNTS is 1 for W = 96 and 2 for W = 128, which is 1.0 to 1.6 % of the carrier.

| Search ends at | Action | cal_fail when |
|---|---|---|
| code 1 to 14 | none | never |
| code 0, which no step has counted | code 0 is counted once more | count < W − PULL_COUNTS |
| code 15, counted by the last step | none | count > W + PULL_COUNTS |

After the search the hold is released and the pump enabled whether or not cal_fail is set. The pump is enabled one cycle after the last band code has reached the bank.

## Lock and loss of lock

pll_lock_det keeps the difference between fb_half edges and logic cycles since it was last zeroed. The difference is zeroed when the pump is enabled, at lol_clear, and each time it reaches ±2. Lock is set once the difference has stayed within ±1 for 4 windows of 32 cycles. Reaching ±2 clears lock and restarts the four-window count, so lock returns when the loop holds again.

A recal clears lock at the next edge, and lock stays low until the loop has been calibrated again and holds for four windows.

lol is set by reaching ±2 only after lock has been asserted once since the pump was enabled. Slips during acquisition are expected and do not set it. lol stays set until a write of lol_clear, which does not clear lock.

Note that a loop railed 0.24 % off frequency slips one fb_half cycle in about 420 and reaches ±2 every 830 cycles or so. Lock is then asserted again for most of that time, 128 cycles after each zeroing, while lol stays set. lol is the flag to rely on for a slowly slipping loop.

### Reference watchdog

clk_logic stops with the reference, and the lock detector would then freeze with lock high. A toggle flop on clk_logic is synchronised into the fb_half domain, and pll_watchdog counts fb_half cycles without a toggle. Its limit is shortened by the three cycles that the synchroniser and edge detector take, so lost is set exactly 16 fb_half cycles after the last clk_logic edge. lock is gated and lol is forced directly by lost, because the clk_logic domain cannot act. lost is synchronised back into the clk_logic domain, where it clears lock and sets the sticky lol. It clears after 8 toggles have been seen again, which leaves the clk_logic domain time to see it.

## Registers

Every access uses a four-phase handshake. The host sets reg_write (high for a write, low for a read), reg_addr and reg_data, raises reg_req, waits for reg_ack, lowers reg_req and waits for reg_ack to fall. reg_write, address and data must stay unchanged while reg_req is high. On a read, reg_rdata is loaded in the cycle that reg_ack rises and is held until the next read. A write to an address outside the map or to the status register is acknowledged and ignored, and a read of an address outside the map returns 0.

| Address | Register | Bits | Field | Reset |
|---|---|---|---|---|
| 0 | control | 1:0 | div_sel (0 for /1, 1 for /2, 2 for /4, and postdiv decodes 3 as /4) | 0 |
| 1 | band | 3:0 | code, reads back the code in use | 8 |
| | | 4 | override | 0 |
| 2 | tail | 4:0 | code, reads back the code in use | 31 |
| | | 5 | override | 0 |
| 3 | search | 0 | window select (0 for W = 96, 1 for W = 128) | 0 |
| | | 3:1 | tail margin in codes | 2 |
| 4 | amplitude | 1:0 | swing target select, to swing_sel | 0 |
| 5 | command | 0 | recal, restarts the sequence from the start-up wait | 0 |
| | | 1 | lol_clear | 0 |
| 6 | status, read only | 0 | lock | 0 |
| | | 1 | lol | 0 |
| | | 2 | cal_fail | 0 |
| | | 3 | amp_ok, synchronised | 0 |
| | | 5:4 | sequencer state (0 wait, 1 amplitude calibration, 2 band search, 3 run) | 0 |

recal and lol_clear clear themselves after one cycle, read as 0 and leave every other register alone, so a recal keeps the post-divider mode. The band and tail registers read back the code that drives the oscillator, which is the register's own code under override and the calibrated code otherwise. The status register reads lock and lol from the clk_logic domain, so a stopped reference shows there only once the clock returns.

An override drives its code to the oscillator at once. A sequence that starts with the band override set skips the band search, and one that starts with the tail override set skips the amplitude calibration. The lock and watchdog logic are unaffected by either override.

Every write to address 0 starts the div_req request. div_sel changes with the write, and div_req toggles two cycles later. A write restarts that two-cycle wait and holds back a toggle that falls due in the same cycle, which includes the toggle at the end of a start-up wait, so div_sel never changes in the cycle that div_req toggles. postdiv captures div_sel only on its own synchronised copy of div_req, so skew between the two select bits never reaches the output.

## Clock-domain crossings

| Signal | From | To | Scheme | Instance |
|---|---|---|---|---|
| rst_n release | asynchronous | clk_logic | two-flop synchroniser, asynchronous assert | u_sync_rst |
| rst_n release | asynchronous | fb_half | two-flop synchroniser, asynchronous assert | u_sync_rst_fb |
| amp_ok | asynchronous | clk_logic | two-flop synchroniser | u_sync_amp_ok |
| reg_req | host | clk_logic | two-flop synchroniser, four-phase handshake | u_regs.u_sync_reg_req |
| reg_write, reg_addr, reg_data | host | clk_logic | held stable by the handshake | |
| reg_rdata | clk_logic | host | loaded with reg_ack, held stable by the handshake | |
| fb_half edge count | fb_half | clk_logic | 6-bit Gray code from a register, two-flop synchroniser | u_fb_count.u_sync_fb_gray |
| clk_logic toggle | clk_logic | fb_half | two-flop synchroniser | u_watchdog.u_sync_logic_toggle |
| lost | fb_half | clk_logic | two-flop synchroniser | u_sync_lost |
| lost to lock and lol | fb_half | output | combinational gate after the flop | |

One bit of the Gray code changes per fb_half edge, so the snapshot may be taken at any phase, and the 6-bit counter allows up to 63 edges per clk_logic cycle. The watchdog's toggle would alias only with fb_half near half of clk_logic or slower, far outside the oscillator's range. The flow must constrain the Gray bus and the register bus as bounded-skew paths.

## Verification

The logic bench (`scripts/logic_bench.py`, bench logic in `signoff/pll.toml`) compiles `tb/pll_ctrl_tb.sv` with Icarus (iverilog -g2012) and runs it. The testbench closes the loops around `tb/pll_analog_model.sv`, a behavioural model of the analog side. It prints each case's verdict and each failed check, and the bench turns the log into the figures failures, cases and reset_unknowns. A compile error, a missing tool, a simulator error or a log without its end line is a non-zero exit. The testbench limits every wait by a count of cycles.

The model has these parameters and run-time settings:

| Parameter | Value | Meaning |
|---|---|---|
| BAND0_GHZ | 6.70 | code 0 at vhold, typical corner |
| UNIT_RATIO | 0.01702 | one bank unit over the code-0 tank capacitance (code 15 at 5.98 GHz) |
| corner_scale | 1.0, 0.9535, 1.0541 | typical, slow and fast tank (±10 % capacitance) |
| KVCO_GHZ_PER_V | −0.35 | oscillator gain |
| VHOLD_V, window | 0.66 V, 0.3 to 0.9 V | fine range +1.97 % and −1.31 % at 6.4 GHz |
| LOOP_TAU_NS | 400 | first-order approach of vctrl to its goal |
| AMP_CODE | 13 | least tail code with amp_ok high, one more from band 12 up |
| LOCK_PHASE_NS | 3.1 | fb_half edge after the clk_logic edge once in lock |

In lock the model places fb_half edges on a fixed phase after clk_logic, and out of lock it runs at the frequency that vctrl gives. A railed vctrl leaves the frequency off target, so the count slips. The post-divider part captures div_sel at the div_req toggle itself and returns to /1 from reset. A div_sel that changes in the same time step as the toggle is captured as −1, which no mode equals.

The reset test is the first case of the same run. Every flop starts unknown. rst_n is asserted with the reference stopped, the reference is started during reset, and the output bits are sampled twice in reset and twice after its release. reset_unknowns counts the bits that were ever x or z.

| Case | Checks |
|---|---|
| reset_release | outputs at their reset values, none unknown |
| window_96 | 200 MHz at the typical corner, with reset values, div_req after the wait, stage lengths, tail 15 and lock |
| ref_195mhz, ref_195mhz_slow, ref_200mhz_fast | band, tail and lock at the reference and corner named |
| band_boundary | target exactly on band 7 at vhold |
| end_code_0 | slow corner at 200 MHz, code 0 counted again, no cal_fail |
| end_code_0_short | code 0 1 % short of the target, still no cal_fail, lock |
| end_code_15 | fast corner at 195 MHz, no cal_fail |
| slips_before_lock | 8 reference cycles slipped before lock leave lol clear |
| swing_unreachable | cal_fail, tail 31, pump still enabled |
| range_above, range_below | 215 and 180 MHz, cal_fail from the end-code checks, no lock |
| frequency_error_low, frequency_error_high | vctrl railed 0.24 % low or high, lock falls and lol sets |
| slip_8_cycles | lock falls and lol sets, lock returns, lol holds |
| lol_clear | lol clears, lock stays |
| reference_stopped | lol and not lock exactly 16 fb_half cycles after the last clk_logic edge, lock returns with the reference |
| swing_falls_in_lock | tail rises exactly one code and stays |
| band_override, tail_override | code at once, step skipped at recal, code restored |
| register_map | swing_sel, and a write outside the map changes nothing |
| tail_margin_0 | tail equals the least code with amp_ok high |
| window_128 | search length 544 cycles, band within 1/128 |
| reset_mid_search | every output back to its reset value, then a full sequence to lock |
| divider_writes | all changes among /1, /2 and /4, one div_req toggle each, div_sel stable two cycles before it, and the toggle after a recal |
| divider_write_on_toggle | div_sel written on each cycle from 30 to 40 after reset and after a recal, the captured mode equals the register |
| lock_low_at_recal | lock falls at the first edge after a recal and stays low until relock |
| tail_full_in_wait | tail at 31 in 31 cycles of the wait of a recal from lock |
| search_written_mid_search | window 128 and margin 5 written in mid-search leave W = 96 and tail 15, and take effect at the next recal |
| margin_written_in_lock | margin 4 written in lock, then a recal, reads back tail 17 |
| register_read_back | every register after reset and after a write, the status register ignores a write, address 9 reads 0, reg_rdata held, codes in use |
| recal_keeps_div_sel | div_sel, its read-back and the post-divider keep /2 through a recal |
| status_bits | sequencer state, lock, lol after a slip, amp_ok, and cal_fail with the swing out of reach |

Every case also checks that no output is unknown after reset, that band is a thermometer code, that div_req never toggles within two cycles of a div_sel change, and that the tail is 31 from the second cycle of every start-up wait without the tail override.

### Results

All figures are from one Icarus run of the logic bench around the behavioural analog model (`signoff sim signoff/pll.toml logic --corner tt`, run folder build/signoff/pll.sim.logic). The bench has no corner, so tt only names the run.

| Figure | Value |
|---|---|
| failures | 0 |
| cases | 34 |
| reset_unknowns | 0 |
| startup_cycles | 32 |
| amp_cal_cycles | 60 |
| search_cycles (W = 96) | 416 |
| search_cycles_long (W = 128) | 544 |
| search_cycles_recount | 520 |
| acquire_cycles, pump enable to lock | 128 |
| lock_cycles, start of the wait to lock | 636 |
| watchdog_fb_cycles | 16 |

The run takes about 3 s of CPU. The planted fault `signoff/faults/band_search_inverted.patch` inverts the search comparison and gives 99 failed checks in 29 of the 34 cases.

## Synthesis

`verilator --lint-only -Wall` is clean on pll_ctrl. One waiver covers the two unused bits of reg_data. The logic has no delays and no initial blocks. `yosys` with read_slang, `synth -top pll_ctrl`, then dfflibmap and abc on sg13g2_stdcell_typ_1p20V_25C maps it to 841 cells, 191 of them flip-flops (sg13g2_dfrbpq_1), with 15,594 µm² of cell area.

A test synthesises the logic with `synth -flatten -top pll_ctrl` and checks that every first flop of u_fb_count.u_sync_fb_gray takes its D input directly from a flop of the Gray register, with no gate between. It also checks that a copy with a gate inserted there fails.

## Place and route

`flow/` runs the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform, from rtl/*.sv through read_slang to a routed and filled block. `make flow` writes it to build/flow, and the flow bench (`scripts/flow_bench.py`, bench flow in `signoff/pll.toml`) writes it to its own run folder. clk_logic is constrained at 10 ns and fb_half at 9.5 ns, which covers the top of the oscillator range. The flow repairs timing at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) library corners. The final timing is then read at each corner alone on the extracted parasitics, with a 5 % early and late derate, and power at the typical corner (1.2 V, 25 °C).

| Paths | Constraint |
|---|---|
| host and asynchronous inputs to clk_logic | max delay of one clk_logic period without clock latency, no hold check |
| clk_logic to fb_half and back, with the Gray bus | max delay of one fb_half period without clock latency, no hold check |
| outputs | output delay 0 against clk_logic, 10 fF load |
| inputs | driven by sg13g2_buf_4 |

OpenSTA has no -datapath_only, and -ignore_clock_latency gives the same bound. The constraints name only the two clock ports, so added ports are covered by all_inputs and all_outputs.

### Flow results

All figures are from the flow bench in the signoff run that CI made on commit 34c1ff9, on the routed logic's extracted parasitics. The bench has no corner.

| Figure | Value |
|---|---|
| setup_slack_ns, slow library | 6.43 |
| hold_slack_ns, fast library | 0.110 |
| violations (routing, antenna, placement, slew, capacitance, fanout) | 0 |
| power_mw, clocks at 100 and 105.3 MHz, input activity 0.1 | 2.34 |
| standard cells | 1,138 |
| area_um2, standard cells | 18,975 |
| core_area_um2 | 48,829 |

The bench took 262 s of CPU with two OpenROAD threads.
