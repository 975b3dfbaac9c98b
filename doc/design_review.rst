.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=================================
Clock generator design review
=================================

1. Findings on the architecture
===============================

The architecture was reviewed before design work by reading and arithmetic.
Each finding below is a fault shown by a concrete case, with the fix taken into
the plan. The status column says whether the test or run that covers the
finding exists now, or which part will bring it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - The bottom band misses 2.5 GHz at ff, because two thirds of its load is band capacitance that follows cap_factor 0.8.
     - serious
     - Range at tt 1.5 to 7.5 GHz, corner spread taken from the banded ring itself.
     - band_bottom at ff (tuning bench). Covered now.
   * - R2
     - After the band search at ss, N = 10, a 5.1% residual holds 0.58 of a reference period of phase, so the BBPD reads the wrong sign and drives the code to a rail.
     - serious
     - Counter search of the DAC's upper bits after the band search. fb high for 45 to 55% of the period.
     - The blocks bench measures fb duty at every N at each corner: at odd N it is 44.995 to 54.287% over the corners in the CI run of 0685342, depending on which half is high (pending fb_duty_odd_n). The logic bench locks the model at ss with N = 10 after the DAC search (case lock_ss_n10). Covered, with the duty listed.
   * - R3
     - A write of N = 11 while locked at N = 10 moves the target beyond the hold range, and loss of lock never restarts the sequencer.
     - serious
     - Restart at the band search after a write of N or icp_base and after loss of lock.
     - Built into the sequencer. Its testbench and the logic top testbench (writes of N = 11 and 15, each relocking) cover it, and so do the logic bench cases relock_n10_to_n11 and relock_n20_to_n14 on the model. Covered now.
   * - R4
     - A fin-weighted binary DAC is non-monotonic under 10 mV per device: sigma of 30 to 59 LSB at the 511 to 512 step.
     - serious
     - 63 unit cells of 16 LSB under a thermometer code plus binary cells of 1, 2, 4 and 8 LSB.
     - Built so, every cell scaled from one degenerated 1-fin source. The project row dac_step (blocks bench, 20 seeds) is met at every corner in the CI run of 0685342 (datasheet section 6.1). Covered now.
   * - R5
     - Peaking is about 2 dB at N = 10 with six fraction bits.
     - serious
     - 10 fraction bits, tracking gain 2^-k with k = k_base + round(2 log2(20/N)).
     - The accumulator has 10 fraction bits. closed_loop_peaking (loop model on the blocks bench's parameters) is met at every corner and N in the CI run of 0685342 (datasheet section 6.1). Covered now.
   * - R6
     - One LSB holds 5.5 ps at N = 20, so a model code off by 5 LSB gives 27 ps and the transistor loop cannot settle at tracking gain.
     - serious
     - The loop bench finds the deck's own code from two open-loop runs at the model code +- 32 LSB.
     - The settling run's ring follows the transistor DAC's current, so a wrong code shows as an offset of the settled code (S7). The transistor run starts at the preset code from the open-loop run. Since the decks start from the slow blocks' operating point (R15), the settling run at tt holds a mean code of 288.63 against the open-loop lock code of 288.19 (loop bench in the CI run of 0685342). Covered now.
   * - R7
     - During acquisition about 28 uA returns through R into vcm, and a divider-fed vcm rises by 0.28 V at ss.
     - serious
     - vcm from a buffer that sources and sinks 80 uA with under 250 Ohm.
     - Built so. The blocks bench prints vcm_shift_mv: 3.15 mV at tt and 5.44 mV at ss for 80 uA. Covered now.
   * - R8
     - A drift-tracking band step with no code jump needs more than half a period of phase at N = 10.
     - serious
     - Calibration records the code equivalent of band steps, and band and code move on the same edge.
     - Built so. The band search records bands B-2 to B+2, the jump is formed at the present code, and band and DAC bits change on the same edge (design note 8.4). The logic bench's ramp case holds lock and the 25 ps window over two band steps each way at N = 18, and the blocks bench prints band_step_ps at N = 20. N = 10 is not run with a step. Partly covered, pending (drift_ramp_corners).
   * - R9
     - The delta-sigma carry wraps the code from 1023 to 0.
     - minor
     - Saturate the sum at 1023.0 before the delta-sigma.
     - Built so. The integral path testbench covers the upper rail, and the logic bench case upper_code_rail drives the model's code into 1023 under the code_wrap assertion. Covered now.
   * - R10
     - icp_base = 26 at N = 20 wraps icp_code to 1.
     - minor
     - Refuse icp_base above 25 and k_base above 10, clamp icp_code at 31.
     - Built into the register block and covered by its testbench (every refused value, icp_code over all 275 pairs) and by the logic bench case refused_writes. Covered now.
   * - R11
     - bbpd_early changes 50 to 100 ps after the rising reference edge, inside the capture window.
     - minor
     - Retime bbpd_early on the falling edge of ref.
     - Built so and covered by the integral path testbench. flow_setup_slack and flow_hold_slack are met in the CI run of 0685342 (datasheet section 6.1). Covered now.
   * - R12
     - The CI estimate left out reruns for the doubled-wire rows and faults.
     - minor
     - Budget 40 to 60 minutes of CI on 8 cores.
     - CI wall time recorded in the README. Covered now.
   * - R13
     - The spur budget of -45 dBc did not follow from 9 ps of equivalent error.
     - minor
     - Budget corrected to -42 dBc.
     - reference_spur (loop bench, transistor run) is met at every corner in the CI run of 0685342 (datasheet section 6.1). Covered now.

2. Findings from a second reading of the plan
=============================================

A second reading of the plan and the specification, with no simulation, gave
the cases below. Each was checked with the shortest run that shows it where its
part exists. The table gives the case, the outcome and where it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - With fb and its complement swapped at the BBPD, the loop run at tracking gain still settles on the proportional path alone, because the accumulator moves only 1/256 LSB a cycle. On silicon acquisition would drive the code to a rail.
     - serious
     - The loop bench counts the cycles with over 15 ps of phase error in which the accumulator moves so as to grow the error, with the DAC's direction taken from the open-loop runs. The project row integral_direction requires none.
     - Shown by a 10-cycle settling run at tt with the pins swapped in a copy: the same phase error sequence within 1 ps (99.7 ps falling to 19 ps), and 13 cycles the wrong way. integral_direction (loop bench). Covered now.
   * - S2
     - An agreement figure taken as the RMS difference over 40 mostly settled cycles passes a model whose bandwidth is off by a factor of two (11.7% against the 20% row).
     - serious
     - Subtract each sequence's settled value and divide the RMS difference by the RMS of the transistor response over the same cycles. The factor-of-two case then reads 56%.
     - The rule is built into the loop bench. model_agreement (settling run against model/loop.py) is met at every corner in the CI run of 0685342 (datasheet section 6.1). Covered now.
   * - S3
     - At N = 10 the bang-bang loop hunts by about 5 LSB, lock is flagged at 11.5 us and the gain drops with the code 5 LSB off, which holds 55 ps and clears only after 23 us, while a lock_us taken from the flag passes.
     - serious
     - On entry to tracking the accumulator loads the mean code of the last 64 acquisition cycles. lock_us ends only once lock is high and the phase error stays within 25 ps.
     - The mean load is built into integral_path and covered by its testbench. The lock_us rule is built into model/cold_start.py and the logic bench. Covered now.
   * - S4
     - A ring latched in common mode at power-up (1,1 / 0,0 / 1,1 / 0,0) leaves fb static, so the counter's done flag never comes and calibration hangs without a failure flag.
     - serious
     - The tuning bench starts the ring from that state in the slowest band at every corner and requires oscillation (project row ring_common_mode_start). Each count gets a reference-clocked timeout.
     - ring_common_mode_start (tuning bench), covered now. Block runs started the ring from that state at tt, ss and ff. The counter timeout is built and covered by the frequency counter, band search and logic top testbenches. Covered now.
   * - S5
     - Band steps counted on fb over 256 cycles have 16 LSB of resolution, which holds 88 ps at N = 20 after a locked band step, and only the first band's neighbours are measured.
     - serious
     - Count the undivided ring clock for band steps, record every step the temperature range can need at start-up, and correct each record from the settled code after a locked step.
     - The band search counts the ring clock and records bands B-2 to B+2, covered by its testbench, and moves the records to the new band after each drift step. The correction from the settled code after a locked step is not built. Partly covered, rest pending (band_step_records).
   * - S6
     - The plan's CPU budget of 5 us per device per time point left out Newton iterations. The whole transistor deck takes about 30 to 45 ms a time point, so 80 reference cycles at 1 ps run for about four hours a corner.
     - serious
     - The loop bench uses the specification's two runs in place of one (settling run with behavioural oscillator and dividers fitted at the corner, nine reference cycles on transistors alone, ten at first), and the DAC and pump were cut to 315 and 80 transistors. The DAC now has 158 and the reworked pump 128.
     - transistor_lock_typical and transistor_lock (loop bench), each figure naming its run, met at every corner in the CI run of 0685342. The bench's CPU time is still over its share (S16). Covered now.

3. Findings on the loop bench of commit 01a5bbd
===============================================

A reading of the loop bench and its sign-off figures at commit 01a5bbd gave the
cases below. Each was shown with the shortest run that exposes it and fixed at
its cause. Figures are from the loop bench at tt, commit c5031c2 (signoff sim),
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S7
     - The settling run replaced the DAC and the fine transconductor by B-sources as well as the ring and dividers, and placed its oscillator exactly at the interpolated lock code, so a wrong lock code (R6) could not show.
     - serious
     - Only the ring and dividers are behavioural. The ring follows the tail current of the transistor DAC and transconductor on a line through the open-loop run's two codes, and the divider takes its edge delays, high count and fbb skew from that run (design note 7.15).
     - Settling run. At tt the stand-in ring runs 0.4 MHz from the transistor line at code 363. The loop settles near code 361.6 against the open-loop lock code of 370.55, a drift later removed by the start from the slow blocks (design note 7.20, R6 and R15). Covered now.
   * - S8
     - lock_error_ps was the proportional path holding the preset's rounding and the pump offset, because the accumulator moves at most 0.16 LSB in 40 cycles at tracking gain. The open-loop frequency was taken over less than one reference period, across a reference edge.
     - serious
     - The open-loop frequency is taken over 20 ring periods after vprop settles (design note 7.16). Lock is judged over cycles 80 to 87 of the settling run, after 72 cycles at acquisition gain and the gear shift.
     - transistor_lock_typical and transistor_lock (settling run), met at every corner in the CI run of 0685342 (datasheet section 6.1). Covered now.
   * - S9
     - wrong_sign_corrections judged only two cycles at tt with its 5 ps threshold, and its vprop check compared a window mean with zero while the pump balances near +3 ps.
     - serious
     - The transistor run steps to about 25 ps late and then about 25 ps early. vprop is judged less its zero-error response from the settling run, and the figure is not printed, so its row fails, with fewer than five judged cycles of either kind. The measures are in benches/loop_measure.py with known-answer, swapped-sign, stuck-accumulator and garbled-input tests.
     - transistor_correction_sign (transistor run alone at tt, bd4d563): 0 wrong of 5 accumulator and 6 pump corrections judged. tests/test_loop_measures.py covers the measures. Covered now at tt.
   * - S10
     - At tracking gain the integral path moved 0.31 LSB in 80 cycles of the settling run, so it was never seen to act.
     - serious
     - The settling run starts 8 LSB below the lock code at acquisition gain.
     - integral_direction (settling run): the accumulator walks from 363 to 374 in 11 cycles at tt, and 42 cycles are judged. Covered now.
   * - S11
     - model_agreement had no figure, and a model with typed-in parameters would not follow the corner.
     - serious
     - The model's step response uses this bench's own fits at the corner (pump current and fine gain from the ring bench, DAC step from the open-loop run) on the same 40 ps step, each sequence less its error before the step.
     - model_agreement (settling run against model/loop.py), met at every corner in the CI run of 0685342. Covered now.
   * - S12
     - The 100 MOhm node shunt held through the transients ran the ring 0.41% fast at tt.
     - serious
     - The operating point is seeded from 10 MOhm and converges with 100 MOhm, and the transients hold 1 GOhm (design note 7.18). Where the operating point fails with 1 GOhm held (at ss with the reworked DAC), the run falls back to 100 MOhm and its log says so (commit cda7f3c).
     - Lock code 370.55 at tt against 357.9 with 100 MOhm held. The loop decks now hold no shunt and start from the slow blocks' operating point (design note 7.32); the ring fits and the tuning, duty and ratios decks still hold 100 MOhm (ring_deck_start).
   * - S13
     - chgtol=1e-16 in the loop deck costs about 12% of every whole-deck run, and its cause was unknown.
     - minor
     - None needed. Since the decks start from the slow blocks' operating point with uic, the option costs no measurable CPU: the tt transistor deck ran in 953 s without it against 949 s with it, and the time step did not collapse (design note 7.38).
     - Loop bench, tt, transistor deck of f3394ce run by hand without the option. Closed.
   * - S14
     - The spur at ff (-44.0 dBc) came from the last five cycles of a transistor run that was still settling.
     - serious
     - The transistor run closes at the phase error where the pump balances at the preset code, and the spur is taken over its first three cycles, which must move by 1 ps a cycle or less. Otherwise spur and power are not printed and their rows fail.
     - reference_spur (transistor run), met at every corner in the CI run of 0685342 (datasheet section 6.1). Mismatch seeds not run (loop_spur_mismatch). Covered, with that listed.
   * - S15
     - power_mw counts the analog supply only, which neither the row nor the datasheet said.
     - minor
     - The bench's printed description and the datasheet say that the logic, its interface inverters and the reference driver are on another supply, which the deck does not measure yet.
     - power (transistor run), met at tt in the CI run of 0685342. The logic's supply is not simulated, and the flow's vectorless estimate stands in the datasheet's power table (loop_power_logic). Covered, with that listed.
   * - S16
     - The loop bench took 43 CPU-minutes at tt with up to three ngspice processes at once, beside bench points that signoff gives one core each.
     - serious
     - One ngspice run at a time, each printing its CPU time, one ring-bench run for band, code, fine gain and pump current, one open-loop run with a code switch, KLU, and eight transistor cycles (longer runs in make loop-long).
     - Over the 25 CPU-minutes of a loop point at every corner in the CI run of 0685342. Pending (loop_cpu_budget).

4. Findings on the netlists and benches of commit 01a5bbd
=========================================================

The same reading of the netlists, waveforms and documents gave the cases below,
each shown with the shortest run and fixed at its cause or listed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S17
     - One .noise run of the DAC with its bias at code 358, tail held at 0.35 V, gave 5.15, 1.08 and 0.31 nA/rtHz at 10 kHz, 1 MHz and 10 MHz. The base source's gate filter (20 kOhm, 2 pF) put its corner near 4 MHz, where the loop suppresses least, for about 24 ps rms against 4 ps. The fine transconductor's mirrors added noise, 200 uA sigma of offset and 0.9 mW.
     - serious
     - Every DAC source degenerated by 150 mV, one gate line for cells and base filtered at 40 kHz (100 kOhm, 40 pF), the transconductor's standing current halved with an 8x mirror (design notes 4.5, 5.5).
     - random_jitter (blocks bench at tt, noise estimate from simulated sensitivities and device noise): 28.9 ps before the fix, met in the CI run of 0685342 (datasheet section 6.1). Covered.
   * - S18
     - Off DAC cells steered about 0.4 mA into vss at code 358.
     - minor
     - Cells switched off instead of steered (design note 4.7).
     - Leakage only, 0.12 nA a binary cell at tt (DAC block run). Covered at block level, no row.
   * - S19
     - Four PMOS in series from vdd to vprop left about 0.33 V of headroom at ss, and the up/down mismatch over vcm +- 100 mV reached 13.7% there.
     - serious
     - Gate-switched branches, degeneration and a replica trim of the sink (design note 3.6).
     - pump_mismatch_pct in the blocks bench at every corner, 1.305% at tt in the CI run of 0685342. Mismatch seeds of the pump are listed (charge_pump_mismatch).
   * - S20
     - The datasheet gave the DAC step as 6.3 LSB and the fb duty as 49.6% against -4.57 to +5.80 LSB and 49.0% elsewhere, and the measured DAC step of 1.59 MHz and the divide check near 10 GHz at ff existed only in scratch runs.
     - minor
     - Every block figure is now printed by the blocks bench from committed decks in benches/blocks/, and the datasheet takes them from there.
     - dac_step, fb_duty_pct and divide_errors (blocks bench). Covered.
   * - S21
     - The whole CI took 7,083 s of 7,200 s with two benches; the tuning sweep stepped at 1 ps and read its code-1023 windows before the DAC bias had settled.
     - serious
     - Tuning bench with a probe and one sweep at each held code, eight stage crossings a period and a 2 ps step (design note 7.13); one ngspice run at a time in the loop bench.
     - CI wall time in the README and the ci_time row of signoff/pending, which stays while it exceeds 45 minutes.

5. Findings on the landed loop, logic and flow
==============================================

The landed design was read again by three reviewers (circuits and benches,
logic and model, structure and documents), who reported only faults that they
could show. The table gives each case, its fix and the test or run that covers
it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R14
     - The bias core drops about 45 mV across its 6.2 kOhm and its output mirrors are undegenerated 4-fin devices, so under 10 mV per device the tail current at code 1023 spreads from 0.53 to 4.75 mA over 20 seeds at tt, and the bandwidth of a seed can leave 1.5 to 12 MHz.
     - serious
     - At least 150 mV across the defining resistor and on every output mirror's degeneration, each unit current within 10% for the worst of 20 seeds at tt.
     - Built (design note 2.4): 160 mV on R1 and on every sink. The blocks bench's bias seeds give 16.89% at tt against 10% (bias_unit_current, pending), and the loop model over the seeds stays within 2.735 to 10.797 MHz and 0.788 dB (bias_seed_bandwidth, bias_seed_peaking, met at tt, 0001c8b).
   * - R15
     - Every whole-deck run solved a DC point that the circuit never sits in, with the d_cosim outputs at 0, the ring at its metastable point and a 100 MOhm to 1 GOhm shunt. The tail drifted about 7 LSB over 80 ns, and a 2.34 fF capacitor on a new port stopped the ff deck.
     - serious
     - The loop decks take .ic for every node of the bias, filter, pump, transconductor and DAC from a sub-deck solved at the preset code, run with uic and no node shunt, drive the presets from t = 0 and kick the ring (design note 7.32).
     - make start-check starts the loop deck with 2 fF on a new port at tt, ss and ff, with the tail drifting +0.05, +0.14 and -0.19 LSB over three fb periods. The settling run now settles at the open-loop lock code. No prescaler cell exists, because the counter counts fb (R17). The tuning, duty and ratios decks now start alike, from a sub-deck of the slow blocks, with no node shunt, and are judged once the start has decayed, counted in cycles (design note 7.40). The loop bench's ring fit, the blocks bench's ring decks and the noise estimate's ring deck start alike, with no node shunt (R24). Covered.
   * - R16
     - lock_error_ps was read 8 cycles after the gear shift, while the accumulator still carried the shift's window-mean load, so the number of acquisition cycles decided the row.
     - serious
     - The settling run steps the gain through 2^-2 and 2^-4 to 2^-8 and judges the error on the first 16 cycles at tracking gain whose mean moved under 0.1 LSB, failing the row after 96 cycles (design note 7.33).
     - transistor_lock_typical and transistor_lock (loop bench), which print the settled mean, its ripple and the cycles taken. The rung rule can step before the accumulator has stopped (loop_acquisition_window). Covered, with that listed.
   * - R17
     - The frequency counter counted the ring in standard cells timed at 100 ps, so flow_setup_slack failed by 0.125 ns at the slow corner.
     - serious
     - The band and DAC searches count fb, and the drift records of the band left are learned from the settled codes after each locked step (design notes 8.16 and 8.18). flow/flow.py fails on an unclocked or unconstrained endpoint.
     - The records of B-1 and B+1 are now learned by trial steps in lock before lock is shown, 0.18 to 0.82 LSB off in the logic bench but for one skipped trial step at ff, N = 14 (design notes 8.20 to 8.28). logic_bench, flow_setup_slack, flow_hold_slack, flow_violations and cold_start_lock are met in the CI run of 0685342 (datasheet sections 6.1 and 6.4). The SDC unit fault is a [[fault]] of flow_setup_slack. Bands beyond B-1 and B+1 still take a guessed record. Covered, pending (band_step_records).
   * - R18
     - agreement_pct compared the settling run with a model built from the loop bench's own fits, without the offsets or the run's accumulator state, never with the judged model.
     - serious
     - One module of block fits (benches/block_fits.py) serves the blocks and loop benches. The model is loaded with the accumulator, residue and last DAC codes at the step and carries the PFD's pulse gains and Kv_fine at the band that holds fvco (design note 7.34).
     - model_agreement (loop bench): 7.76% at tt, 5.36% at ss and 3.11% at ff in the sign-off run of f3394ce, once the decks start as in R15 (design note 7.35). Covered.
   * - R19
     - A write accepted during a count restarted the band search, which read the stale count and ended in calibration failed.
     - serious
     - The band search starts a count only once the counter is idle (design note 8.17).
     - The band search testbench reproduces the case without the wait, and the logic bench cases write_in_band_count, write_in_dac_count, write_in_gain_count and write_in_neighbour_count relock in 17.65 to 18.27 us (logic bench in the CI run of 0685342). Covered.
   * - R20
     - The reset test sampled only in reset and 5 cycles after it, so a missing reset of band_search.code was never seen.
     - serious
     - The reset test runs the whole start-up around a ring, divider and detector model and checks all 94 output bits on every cycle for 6,000 cycles after the release, past lock at cycle 4261 (reset test in the CI run of 0685342).
     - logic_reset (0 unknown bits), and the fault band_search_code_reset, which reads 67. Covered.
   * - R21
     - The logic bench ran on parameter files typed from an early design.
     - minor
     - model/parameters/make_parameters.py writes the files from blocks bench runs, and the blocks bench prints the largest difference between its band table and the committed file of its corner (design note 9.5).
     - model_band_table (blocks bench, at most 1%). Covered.
   * - R22
     - README, datasheet, pending list and design review give different values for the same figures, and three recorded attempts cite commits that are not in the repository.
     - serious
     - Results tables of README and datasheet generated from one sign-off run by a committed generator, and each attempt kept reproducible.
     - tools/datasheet_tables.py (make datasheet) writes the results tables of both from the run folder, with tests/test_datasheet_tables.py. The three attempts (design notes 8.13 to 8.15) were never committed, so their notes say so, and the hazard they met is rerun by make start-check. Covered.

6. Findings on the fourth landing
=================================

The band capacitor, the band table and the ramp case were read again at the
netlists of commit 3b7b292. The table gives each case, its fix and the test or
run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R23
     - The band switches hid the band capacitance at the ring's frequency. With 2 to 32 lvt fins each bit's switch gave wRC 0.86 at 5 GHz at tt and 1.41 at ss, so bit 3 showed 57% of its capacitance at tt and 33% at ss, and the ring ran faster at ss than at tt in the middle bands (band 8 at code 0: 4.721 GHz at ss, 4.246 GHz at tt).
     - serious
     - Switches of 28 to 160 fins, each with wRC at most 0.2 at ss above the top of its fastest band. With the whole capacitance seen, the ss step from band 0 to 1 grew to 14.3% and the overlap fell to 3.47%, so the weights were scaled to 9 to 144 fF and a fixed 20 fF was added to each node (design note 5.7). R34 later set them to 10.5 to 168 fF and 15 fF.
     - make band-capacitor prints each bit's capacitance at 5 GHz with the switch on and off at tt, ss and ff (at least 92.3% on at ss, cell of de0d11e). The blocks bench's band tables of 03f094f give every band at code 0 8.4 to 24.1% faster at tt than at ss and 10.2 to 30.9% faster at ff than at tt, and the tuning bench the least overlap 6.35% at ss (signoff sim on de0d11e). Covered.
   * - R24
     - The band table was 5 measured bands and 27 from a cubic, so model_band_table compared an interpolation with itself. The loop bench's ring fit, the blocks bench's ring run and the noise estimate's ring deck started with a 100 MOhm node shunt.
     - serious
     - The blocks bench runs one ring deck for each band and code, 64 in all, on idle cores, started from the slow blocks' operating point with no node shunt, and the parameter files are written from those bands. The loop bench's ring fit and the noise estimate start alike, and the noise estimate takes its band and code from the table.
     - The blocks bench at tt, ss and ff (06f168a) measures all 64 and model_band_table reads 0.0000% at tt against the files written from them (349ba65). The loop bench at tt (06f168a) meets its eight rows with the ring fit started without a shunt, and the noise estimate runs at band 2, code 256, 1.953 ps. The ring decks cost 1,178 to 1,485 s of CPU a corner (blocks_bench_cpu). Covered.
   * - R25
     - The ramp case's stand-in drift joined the ff and ss tables through 0 at 25 C, so the ring was slowest at 25 C and two_steps_each_way failed by construction.
     - serious
     - make ring-temperature runs the ring at tt, 0.7 V and -40, 25 and 110 C at the tt file's settings for N = 10 and 20, and writes model/parameters/temperature.json. The ramp cases at N = 10 and 20 take their drift from it. The check is unchanged.
     - The ring runs 10.89 to 11.74% slow at -40 C and 12.70 to 14.35% fast at 110 C, monotone (design note 9.10). Both ramp cases now cross a threshold and fail at a drift step that takes a guessed record, 38.7 and 50.3 LSB off, so logic_bench reads 6 failures and the two logic-bench faults can't be judged. Partly covered, pending (clockgen:spec:logic_bench, band_step_records).

7. Findings on the fifth landing
================================

The bias seeds, the loop bench's settling judgement and its ratio were read
again at the netlists and benches of commit 3c30feb. The table gives each
case, its fix and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R26
     - The settled-lock test could not fail at the tracking gain. At 2^-8 the accumulator moves at most 1/256 LSB a cycle, so two 16-cycle means differ by at most 0.0625 LSB, under the 0.1 LSB limit, and the 2^-4 rung was cut after 40 cycles whether or not it had stopped.
     - serious
     - The settling run takes the sequencer's own gain ladder from a run of rtl/startup_sequencer.sv and judges every rung, and a 32-cycle hold at the tracking gain, on the detector's balance over its last 32 cycles against the lock detector's bound of 0.5. A rung over the bound leaves lock_error_ps unprinted, so the lock rows fail (design note 7.48).
     - tests/test_loop_measures.py feeds the judgement an accumulator still moving at the tracking gain and a rung cut short while moving, which both fail, and a settled one, which passes, and tests/test_gain_ladder.py reads the ladder from the RTL. In the clean-clone CI of f75cc55 the sequencer's fixed rungs end unsettled at tt and ss at N = 20, so transistor_lock_typical, transistor_lock and model_agreement give no figure there, and ff settles at 3.719 ps (design note 7.49). The sequencer's rungs now step on the detector's balance (rtl/gain_ladder.sv), and in the loop bench at 067c3ea every rung settles at tt, ss and ff (design note 7.54). Covered.
   * - R27
     - The bias spread its unit currents by 16.89% over 20 seeds at tt (DAC sink, seed 11), because the seed deck puts 10 mV on every device whatever its size, and the fine transconductor's single mirrors moved its gm to x0.595.
     - serious
     - The core, sink and mirror devices of the bias and the transconductor's pair and mirrors are built of separately placed parallel devices with their fins kept (design note 2.6).
     - The blocks bench at 3aa5627 reads bias_unit_current 7.07% at tt, 5.30% at ss and 8.69% at ff, bias_seed_bandwidth 2.404 to 7.046, 1.729 to 4.479 and 2.824 to 9.722 MHz, bias_seed_peaking at most 1.199 dB, a band table move of at most 14.57% (27.14% before) with 2.5 to 5.0 GHz covered by every seed, and random jitter 1.956 ps at tt. Covered.
   * - R33
     - The loop bench ran at N = 20 alone, with seven places that assumed it. Patched to N = 10 at tt, the loop settled at 19.1 ps, with the error still drifting when it was judged.
     - serious
     - N is a setting of the loop bench (LOOP_RATIO), with the pump code, tracking exponent, first band, ring fit drivers, stand-in divider and fit windows taken from it. At tt the bench runs N = 10 beside N = 20, and lock_error_ps is the worse of the two (design note 7.48).
     - tests/test_loop_settings.py. The loop bench with LOOP_RATIO=10 at tt (c28d273) ends its tracking rung at a balance of -0.625. In the clean-clone CI of f75cc55 the N = 10 run beside N = 20 gave no figure, one integral path record short. 478c68a repairs it, and the loop bench at tt on that tree gives integral_direction 0 at both ratios and N = 10 rungs that end unsettled (design note 7.49), with no clean-clone run since. With rungs three times as long every rung settles at 5.171 ps (doc/attempts/longer_rungs.patch), but the lock time at N = 10 would pass 20 us. With rungs stepped on the detector's balance every N = 10 rung settles, at 5.032 ps (loop bench at 067c3ea, design note 7.54). Covered.

8. Findings on the sixth landing
================================

The logic and the loop model were run through cases that the project's
testbenches did not hold, and the README, datasheet and pending list were read
against the sign-off runs. Writes of N during every count, reset at every
calibration state, every N from 10 to 20 at tt, refused writes and an override
with the right band all held. The table gives each case that failed, its fix
and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R28
     - icp_base 1 to 4 never lock and never flag failure: from cold start at N = 10 or 20 the sequencer cycles acquisition, time-out and relaunch. icp_base 25 at N = 20 gives about 14.3 MHz of bandwidth, k_base 0 is unstable at every N in the loop model and k_base 5 peaks at 2.7 to 5.5 dB.
     - serious
     - Accept only the icp_base and k_base ranges in which bandwidth, peaking and lock hold at every corner and N, from a sweep of the loop model, and flag calibration failed after a bounded number of launches.
     - The register block accepts icp_base 14 to 24 and k_base 8 to 10 (register_block testbench: every value inside accepted, 13, 25, 7 and 11 refused). The logic bench sweeps the loop model over the ranges at N = 10 to 20 on the tt, ss and ff files: register_range_bandwidth 1.8242 to 11.6462 MHz, register_range_peaking 1.3772 dB, and icp_base 13, icp_base 25 and k_base 7 each miss a limit. Its cases lock icp_base 14 at N = 10, and icp_base 24 and k_base 10 at N = 20, at all three files in 15.55 to 19.36 us, and refuse 13, 25, 7 and 11 (refused_writes). A start that cannot lock ends in calibration failed after four launches (R30). Covered.
   * - R29
     - A second drift step in the same direction takes the guessed record of the band two away and disturbs the phase by 60 to 152 ps (tt, N = 20, band 8 to 7 to 6).
     - serious
     - Count the new neighbour's record in lock after each drift step before another step that way is allowed.
     - Not built. The logic bench's ramp cases at N = 10 and 20 fail at that step, 38.7 and 50.3 LSB off (R25). The window needs a record within about 2.6 LSB at N = 10 and 4.6 LSB at N = 20, and a step in lock to count the record is taken on the same guess, so it disturbs the phase as the drift step does (design note 8.34). Pending (clockgen:spec:logic_bench, band_step_records).
   * - R30
     - An override with a wrong band cycles search and acquisition for over 100 us while reporting calibration done, and never sets failed; the detector's balance declares lock and the fb count sends the sequencer back to launch every 5.4 us.
     - minor
     - Bound the launches of any cause before calibration failed, and judge the fb count before lock in override mode too.
     - The sequencer sets calibration failed at the fourth launch that ends before lock is shown, of any cause, and with the code override waits in CHECK for the detector's first fb count before the trial steps (startup_sequencer testbench: launches that time out, one launch of each cause, a fresh count after tracking, the override check). Logic bench case wrong_band_override (band 16, code 480, N = 20, tt file): calibration failed after 4 launches and 22.7 us, lock never shown, loop held open. Covered.
   * - R31
     - fb missing for 1 to 3 reference cycles, an extra fb or reference edge, and a reference stopped for 10 periods leave lock high with no flag.
     - minor
     - Loss of lock on a reference period with no fb edge or with two, and a watchdog in the fb domain for a stopped reference.
     - Covered: rtl/fb_monitor.sv. tests/rtl/fb_monitor_tb.sv covers fb edges 8 ps and up to 200 ps on either side of ref over 10000 cycles with no fault, a missing and an extra fb edge, an extra ref edge, ref held for 10 periods (watchdog after 7 fb edges) and free-running fb from 0.3 to 2.8 times ref without a trip. tests/rtl/clock_generator_logic_tb.sv covers 20000 locked cycles with no false loss, and fb held for one period, an extra fb edge, an extra ref edge and ref held for 10 periods, each dropping lock, setting status bit 3 and relocking. The logic bench cases fb_missing_edge, fb_extra_edge and reference_stopped run the same faults on the real-number model.
   * - R32
     - README and datasheet results came from the sign-off run of 0685342, two design changes old, and two failures of an earlier run were delisted without a recorded run.
     - serious
     - Results tables and their pending keys generated from the latest clean-clone sign-off run; a row leaves signoff/pending only with the run that shows it met.
     - Covered: the README and datasheet tables and their pending keys are generated by tools/datasheet_tables.py from the clean-clone sign-off run of 5728303, and tests/test_committed_tables.py checks that they hold every row of signoff/clockgen.toml and the keys of signoff/pending. That run reran the output ratio count at ss (output_ratio_errors 0) and the transconductor swap fault (caught, lock_us 100 us, no lock, at tt, ss and ff).


9. Findings at the crossings and in the datasheet
=================================================

The tuning bench was run where fast transistors meet 110 C and slow ones meet
-40 C, which the sign-off corners do not pair, and the datasheet was read
against the project's own runs. The table gives each case, its fix and what
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R34
     - ff at 110 C: band 31 at 2.59 to 2.66 GHz. ss at -40 C: band 0 at 4.92 GHz.
     - serious
     - Weights 10.5 to 168 fF, 15 fF fixed, band drivers (design notes 11.8, 11.9).
     - band_bottom_fast_hot, band_top_slow_cold, their overlap rows, make crossings-tuning.
   * - R35
     - Datasheet: reset released with the supply leaves the DAC off; failing crossings listed as not run; fine gain given in GHz/V.
     - minor
     - reset_n held 40 us (make power-up), crossings rerun, unit corrected.
     - Datasheet sections 2.2, 4.1, 5.1 and 6.2, doc/crossings.rst.
