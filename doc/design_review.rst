Design review
=============

The plan was reviewed twice before design work, by readers who had only the specification and the plan. Each
finding below is a failing case worked through by hand or with a small loop model, the change it led to, and the
run or test that covers it. Where that run does not exist yet, the item stands in the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fine range of only 1.5 band steps makes a handover land next to the opposite threshold and hop back, so
       the coarse code toggles every cycle (a spur near -40 dBc). The step calibration also clips and
       underestimates the step, which gives a 550 to 760 ps phase error at the first handover of a ramp.
     - blocks the ramp rows
     - 7 coarse bits, band step at most 0.4 of the fine range, handover at 90 % and 10 % landing near mid-scale,
       step calibration hopping toward the side with room.
     - The osc bench prints step_to_range at every corner and both temperature ends. Logic bench cases at 20 %
       and 80 % fine code with a handover each, and the model's ramp and spur rows.
   * - R2
     - Counting fdiv for 4 reference cycles in the band search ties in most starts and ends 4 to 10 bands off,
       outside the fine reach.
     - blocks lock time
     - Count ck4 for 32 reference cycles at every decision, 0.6 to 0.8 % resolution.
     - The logic bench cases at both ratios with the band table shifted by 20 % each way and targets next to
       either end of the coarse range, and the model's lock-time row.
   * - R3
     - Acquisition at four times the tracking bandwidth has 34 degrees of margin with one cycle of latency and
       goes unstable at 1.4 to 1.8 times the nominal fine gain.
     - blocks lock at high fine gain
     - Acquire at twice the tracking bandwidth, and a fixed latch tail current that keeps the fine gain within
       2 times across the code.
     - The model's bandwidth and peaking rows in every fine-code segment at both temperature ends, and the osc
       bench's fine_spread.
   * - R4
     - Period-mode calibration at ff and 0.80 GHz sees too few whole intervals when ckv sits at almost exactly
       N times fref, so a healthy loop is flagged and parked.
     - blocks lock on some ff units
     - Detune the fine code during calibration so the sampling phase walks.
     - The logic bench cases near_integer_ratio_19ps_n20 and near_integer_ratio_19ps_n16.
   * - R5
     - A settling run from a 300 ps step is still 19 to 31 ps off after 60 cycles, and 1,500 transistor devices
       at a 20 ps step over 1.2 us cost 90 minutes.
     - breaks the settle rows
     - Start in the acquire gear with a 150 ps step, 16-cycle lock qualification, length per corner, TDC under
       900 devices, behavioural oscillator and dividers in the settling run.
     - The settle bench at every corner (rows lock_tt_settle and lock_settle), with its CPU time printed by CI.
   * - R6
     - Oscillator benches over 64 bands and two fine codes, and band tables at three temperatures, add up to about
       400 CPU minutes of CI.
     - breaks CI time
     - 16 simulated coarse codes with every code's vc from the DAC alone, a sparse grid around the target for
       the model, 10 mismatch samples.
     - The bench times that CI prints after each run.
   * - R7
     - A damping of 1.1 gives 1.22 dB of peaking with one cycle of latency.
     - risks peaking
     - Damping at least 1.2 at the lowest fine gain.
     - The model's peaking row at every corner. The gains are designed for damping 1.25 on the sampled loop.
   * - R8
     - Lock and loss thresholds were unstated, and a loss threshold under about 160 ps drops lock on the settle
       bench's own phase step.
     - breaks the settle and ramp rows
     - Lock below 0.04 of a period for 16 cycles, loss above 0.15 for 4 cycles or 2 cycles of TDC saturation.
     - The lock detector's logic tests, and the settle bench, which starts from a 150 ps step.

Second review
-------------

These cases were found by reading the revised plan. Each is kept with the part it concerns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A loop model sampled once a reference cycle cannot see a line at 50 MHz, because a disturbance that repeats
       every cycle aliases to DC. A +/-2 MHz swing at the reference rate would give -34 dBc and still pass.
     - hides a spur
     - The spur figure must come from the phase at every oscillator edge within the reference cycle, with
       DAC and ckr disturbance waveforms from transistor benches, read at the 50 MHz line.
     - The model's spur row. The ckr disturbance waveform is not measured yet (listed as ckr_disturbance).
   * - S2
     - One band-step estimate cannot serve handovers at both ends of the fine range, because the latch's fine
       gain follows the square root of its current. A chip trained while heating then hands over at 90 % while
       cooling, 0.33 % off in frequency, and loses lock.
     - drops lock on a reversing ramp
     - Keep a step estimate for each hop direction, and ramp both ways in the model.
     - The drift tracker's two estimates and the model's heating, cooling and reversing ramps.
   * - S3
     - With a noiseless reference and little DCO noise, the loop wanders across a whole 40 ps tap at a few hundred
       kHz instead of seeing white quantisation, which may reach 11.5 ps rms on its own.
     - risks the jitter row
     - Take the TDC term from a time-domain model run with the quantised TDC and the DCO noise, and shorten the
       slow-corner tap or add dither until the total meets the limit.
     - The model's jitter row, whose TDC share comes from the quantised time-domain runs. The tdc bench prints
       the tap delay at every corner.
   * - S4
     - A band that ends 0.65 % high can cancel the calibration's fine offset, so the sampling phase stops
       walking and every snapshot is invalid.
     - parks a good chip
     - Sweep the fine code symmetrically about mid-scale during the snapshots, and require valid high and low
       intervals.
     - The period calibration's detune and the logic bench's near-integer cases, which require whole high and
       low intervals.
   * - S5
     - Extra load legs switched by the top coarse bit leave a residue of about 2 % at the code 63 to 64 boundary
       over corners, which the tracker's ordinary offset cannot cover.
     - drops lock on drift
     - No switched legs: the bands span the range with vc alone.
     - The osc bench, which simulates codes 0 and 127 and reports the least band overlap at every corner.

Review after the first closed loop
----------------------------------

The first closed loop was read as landed, with its netlists, the settling and ten-cycle logs at tt, the design
notes and the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The top band at ss and 125 C is 1.39 GHz on the schematic with wire loads. An extracted core at 0.72 of
       that speed no longer reaches 1.00 GHz.
     - blocks range_high once drawn
     - Extract the core first when it is drawn, take the loop's gain from the extracted benches, and mend the
       cell if the extracted top band falls short.
     - The core bench of the drawn block's configuration (row core_range_high, the extracted core at -40 and
       125 C at every corner: 1.17 GHz at ss and 125 C), and the osc bench on the extracted core (range_high).
       The extraction ratio at every corner is in the design notes (0.83 to 0.87 of the schematic with wire
       loads). The cell needed no mending.
   * - D2
     - The decoder trusted the PFD's sign over the count beyond 8 taps from the centre, so a count between the
       sign change and the window edge read as saturation on the wrong side.
     - risks false correction on larger steps
     - Superseded by R9. The tdc bench prints where the sign flops change sides, in taps from code 32.
     - The tdc bench prints tdc.sign_change_taps at every corner, held within 16 taps by the row tdc_sign_change (+0.4 to +1.1 taps). The decoder's unit tests in the logic bench.
   * - D3
     - The fine step near 1 GHz spreads from 53 to 140 kHz a code over corners and temperature while the
       calibration measured only taps per period, so the bandwidth spread about 3 times, and shift-only gains
       added up to 1.4 times more.
     - breaks the bandwidth and peaking rows
     - The calibration measures the local fine gain in taps per code for each of four code segments, and the
       gains carry a mantissa.
     - The model's bandwidth row in every segment at both temperature ends (open), the logic bench case fine_gain_falling_1_7_times (passes since the survey table stands on the line through both measurements), and the gain words against their generator in the twin's lockstep tests.
   * - D4
     - The latch tail sits in triode, so the local fine gain spreads 2.2 to 3.7 times across the code and a band
       step is up to 0.71 of the fine range.
     - risks the ramp and peaking rows
     - Keep the tail in saturation or shape the DAC's law, or show with the model at the measured spread that
       the loop does not need it.
     - The osc bench prints fine_spread and step_to_range at every corner and temperature end (1.22 to 1.48 and 0.29 to 0.47 after the repair), and the model's ramp and peaking rows.
   * - D5
     - The coarse DAC settles across a segment boundary in 5.5 to 8.7 ns while the fine DAC settles in 1.5 ns,
       so each handover leaves a phase kick that a model without settling does not see.
     - risks ramp_phase and the spur
     - The model carries both DACs' measured settling waveforms.
     - The model's tables carry both DACs' settling waveforms from the model bench at the corner, with the plant's tests, and the model's ramp and spur rows.
   * - D6
     - The settling run chose its loop gains from the fine gain that the bench measured, which the logic cannot
       do.
     - the settle rows do not test the product
     - The presets are what the model's calibration gives at the same corner.
     - The settle bench takes its presets from the model's calibration estimate on its own tables. The logic's own calibration run from reset is not used there yet (listed as settle_presets).
   * - D7
     - The ten-cycle run started its tuning nodes from uic, so vt sagged and the error grew past the loss
       threshold at tt, and at ff the reference was placed 2.09 ns from the feedback edge.
     - the lock rows on transistors are weak
     - Start from the tuning's operating point, place the reference from a first pass that includes the TDC,
       and print the starting error.
     - The rows cycles_start (within 40 ps) and cycles_held_lock at every corner.
   * - D8
     - The settling run at ss ended at -79 ps after 50 cycles, cut from 70 to hold 30 minutes.
     - blocks lock_settle
     - Start in the acquire gear with the calibrated gains, up to 70 cycles.
     - lock_settle at every corner. The fresh-clone run of make check locks at cycle 21 at ss and ends at -12.6 ps.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - A decoder that counts any edge in the line holds a loop about 8 ns early at N = 20, where fdiv's falling
       edge lies in the line and reads late.
     - blocks lock on some starts
     - Count only a rising edge. A falling edge or none saturates by the PFD's sign.
     - The logic bench case start_9ns_early_n20, the decoder's unit tests, the tdc bench's cycle with fdiv's falling edge at the zero, and the model's lock-time row.
   * - R10
     - A step calibration that hops and relocks needs fine codes beyond the rails when the band step is 0.71 of
       the fine range, clips, and passes its range check with a step 30 % short.
     - blocks the ramp rows
     - Measure each direction's step with the loop open, fine held and coarse hopped, from the TDC's phase walk
       against the fine gain's walk.
     - The logic bench cases band_step_071_of_fine_range and band_step_071_fine_below_mid (listed misses at 3.5 to 3.8 %), and the model's ramp rows.
   * - R11
     - The bandwidth window of 1.2 to 1.8 MHz allows 1.4 times of loop-gain error while the local fine gain
       spreads 2 to 3.7 times across the code, and the continuous gain formula realises 2.07 MHz for a 1.5 MHz
       target.
     - breaks the bandwidth row
     - Gains follow the local fine gain of the segment in use, and are designed on the discrete loop with its
       latency.
     - The model's bandwidth row in every segment at both temperature ends (open), and the logic bench case fine_gain_falling_1_7_times (passes since the survey table stands on the line through both measurements).
   * - R12
     - A two-code period-mode fine-gain calibration is 13 to 23 % rms off, and a band error larger than the
       calibration's detune stalls the sampling phase in about 1.5 % of starts at ff and 0.80 GHz.
     - breaks bandwidth, risks lock time
     - Fine gain from the open-loop phase walk, and a detune chosen from the last band-search count so both
       sides stay 0.3 % from an integer ratio.
     - The logic bench cases near_integer_ratio_19ps_n20 and near_integer_ratio_19ps_n16, the tdc row tdc_period at every corner, and the model's lock-time row.
   * - R13
     - The handover step drifts 1.4 times over the ramp, and refining each direction by an eighth of its own
       residual lags, giving kicks of 2 to 6 MHz and lost lock.
     - blocks ramp_phase and ramp_lock
     - Every handover corrects both directions' estimates, keeping their difference, with a gain of a half.
     - The logic bench cases fine_near_20_percent_and_handover and fine_near_80_percent_and_handover, and the model's ramp rows heating, cooling and reversing with the largest kick printed (open).

Review of the self-calibrating loop
-----------------------------------

The landed loop (circuits, logic, model, benches and the open items) was read once more, hunting faults between
the parts. A transient of the fine DAC alone on the schematic at tt was run for R15, and R19 to R22 come from
cases run on the loop model with inputs that the project's own tests do not use. Each of these was a repair still
to be made; R14 and R18 are made.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - In the temperature ramps the handovers kick 2.9, 4.9 and 1.9 MHz at tt, ss and ff. Every eighth band
       step is 15 to 20 % larger, because the boundary step of the two-level ladder carries the string current
       through two switch resistances, which move with corner, node voltage and temperature.
     - blocks ramp_lock and ramp_phase
     - One string of 128 equal rppd units, each tap reaching vc through switches that carry no DC current, so
       that every step is one resistor.
     - The rows coarse_vc_step and coarse_band_step (oscillator bench, every corner at both temperature ends,
       within 3 %), the block bench block_coarse_dac (vc step against its neighbours and the slowest one-code
       move at -40 and 125 C), the tests test_coarse.py and test_close_bands_leave_no_kink, and the ladder fault,
       one unit at ten times its value, through band_lock. Runs on the 6 mA string (signoff sim at each corner,
       schematic DAC, extracted dco): block_coarse_dac gives 0.033 to 0.060 % at tt, ss and ff; coarse_vc_step is
       met at every corner (0.043 to 0.084 %); coarse_band_step is met at tt and ff and missed at ss and -40 C
       (5.8 %), where the ring's band centre barely moves near code 0 while the vc steps stay within 0.1 %. Open:
       that step, settling within 5 ns at ss (5.0 and 8.5 ns), and the model's ramp rows (1, 51 and 9 drops at tt,
       ss and ff on the one-string DAC, attempts 8 to 10).
   * - R15
     - A one-LSB step of the fine DAC moves vt by +41 to -83 times its size before it settles, and a 314 to 327
       move first dips to -1.73 times its step, because each cell breaks before it makes. The model scales one
       waveform for every code move and disagrees with the settling run by 26 to 87 %.
     - blocks model_agreement
     - Make-before-break drivers sized to each switch, the dump into a node held at vt, unary top bits, and the
       model carrying each bit's own transition from toggle runs at the corner.
     - Open: a fine DAC toggle bench printing each bit's glitch area, and model_agreement at every corner.
   * - R16
     - The bandwidth after start-up is 2.62 MHz at ss (1.84 at tt, 2.07 at ff) and 0.85 to 4.1 MHz after the
       ramps. The gains are designed on one cycle of latency without the ckr delay or the fine DAC's lag, the
       gain table is a line through two measurements, and nothing measures the gain in lock.
     - breaks the bandwidth row, risks peaking
     - Gains designed on the plant that judges them, every segment measured at start-up, and the local gain
       estimated in lock.
     - Open: the bandwidth row at every corner, with the bandwidth after every ramp printed.
   * - R17
     - The jitter estimate is 13.5 ps at ss and 13.8 ps at ff. With a noiseless reference and an oscillator
       walk of about 2.5 ps a cycle the loop hunts across the 37 ps tap as a tone, so the TDC share is 7.5 ps
       against about 3.3 ps of white quantisation.
     - breaks the jitter row at ss and ff
     - A small dither of fref ahead of the TDC, or a sigma-delta on the fine code's fraction, or a finer tap.
     - Open: the jitter row at every corner, with the TDC share within 1.5 times white quantisation.
   * - R18
     - After an acquisition time-out the period calibration writes the default gain into every segment while
       the done flags stay set, so the loop tracks on the default gain.
     - risks bandwidth and peaking after a restart
     - A restart clears the done flags and calibrates again, and the default never overwrites a measured table.
     - The logic bench case restart_after_acquire_timeout_recalibrates: a fine gain 1.6 times the default and a
       forced acquisition time-out, the segment gains after the relock against the twin and within the
       survey's 8 % of the plant's (passes; it failed before the repair).
   * - R19
     - After handovers one way, the first hop the other way kicks 2.5 to 2.9 MHz, because a band step takes
       more fine codes from the top of the range than from its bottom.
     - blocks ramp_lock and ramp_phase
     - The tracker holds each band step as a frequency and turns it into codes through the measured segment
       gains along the hop's path.
     - The logic bench cases hop_up_from_bottom_unequal_gains and hop_down_from_top_unequal_gains, a hop up
       from code 49 and down from 466 with the gain falling 1.5 times across the range, each kick under 1 MHz
       with the lock held (pass at 0.89 and 0.64 MHz with the serial tracker; listed misses at 3.99 and
       1.08 MHz before it). The model's turning ramps print the first kick after each turn: 1.14, 2.18 and
       1.44 MHz at tt, ss and ff (fresh-clone CI run of e4e5dae, model), so the ramps stay open (R16).
   * - R20
     - Over a larger set of seeded starts at tt one start took 20.18 us to lock, with the band search,
       acquisition, fine-gain and step calibrations past their budgets.
     - breaks lock_time on some parts
     - Bring each step back within its budget (13 us in all).
     - lock_time over 64 seeded starts a ratio at every corner, with each step's worst cycles printed by the
       model bench: 18.64, 19.52 and 18.12 us at tt, ss and ff (fresh-clone CI run of e4e5dae, model). Open: the
       steps' budgets (listed as budget_lock_steps).
   * - R21
     - The bandwidth figure leaves out the fine DAC's lag that the plant applies, so it prints 4 to 11 % low.
     - hides bandwidth misses
     - Folded into R16.
     - Open: the bandwidth row.
   * - R22
     - The model ran on an ss band table at -40 C that falls from 1.459 GHz at coarse 121 to 0.893 GHz at coarse
       127, from one anchor read wrong.
     - corrupts model rows silently
     - A band table is monotonic in both codes, and a point against the trend is measured again and fails the
       bench if it stays.
     - Open: the model bench's table check, with a test on a table with one bad point.

Review of the handovers and the one-string DAC
----------------------------------------------

The loop was read again after the one-string coarse DAC and the serial frequency-step tracker landed, with the
open items and the attempts on the ramp rows. R23, R24 and R28 to R29 are repairs still to be made and stand in
the pending list; R25 and R26 are made.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - A handover moves both codes on one edge, but vt lags its code by 8.6 ns at ss and vc does not, so for
       about 9 ns the frequency is a band step off, which alone leaves about 100 to 155 ps.
     - blocks ramp_lock and ramp_phase at ss
     - Phase-neutral hops: the DACs' lags matched, or a one-cycle fine offset a direction learned in lock.
     - Open (pending row review_hop_lag).
   * - R24
     - A hop's residual is read 64 cycles after it, when the integral holds about 0.75 of the kick, and the
       segment gains keep their start-up values, so the steady kick at ss is about 1.5 MHz.
     - blocks ramp_lock and ramp_phase
     - The local fine gain estimated in lock, and the residual scaled by the settled fraction.
     - Open (pending row segment_gain_refine).
   * - R25
     - The power row covered the analog blocks alone. The logic's only figure was OpenSTA's vectorless 579 mW.
     - the power row cannot be called met for the macro
     - The logic's power from the routed netlist's own switching, track and start-up windows of a gate-level
       run at N = 20, read by OpenSTA at the typical Liberty with the routed parasitics, a row of our own at
       4 mW; clock gates and a buf_4 clock tree to meet it.
     - The row logic_power (flow bench). ``make flow`` and the flow bench on the gated RTL: 3.125 mW in track
       and 4.633 mW in start-up (routed netlist in Icarus, OpenSTA at the typical Liberty), against 8.116 mW
       before the gates and the buf_4 tree.
   * - R26
     - Two thirds of the logic's arithmetic was parallel products used only at start-up, 37,312 routed cells on
       410,671 um2, and the routing was CI's longest step.
     - costs area, power, CI time and timing margin
     - The start-up arithmetic, the reciprocals and the tracker share one serial engine; the sample path keeps
       only the loop filter's products. Budget 15,000 cells.
     - The row logic_cells (flow bench): 23,386 cells on 255,219 um2 in ``make flow`` of the gated RTL, so the
       row stays open (attempt 1); lock_time over 64 starts a ratio 18.74, 19.60 and 18.42 us on the model
       bench's tables of tt, ss and ff (model); the twin tests and the logic bench on the engine.
   * - R27
     - The one-string DAC draws 5.9 mA, 68 % of the analog power, and its step uniformity rests on a schematic.
     - costs margin; uniformity unproven
     - Draw and extract the string, or lower its current with a held vc.
     - Open (pending row coarse_string_drawn).
   * - R28
     - The bandwidth row is judged after start-ups at -40 and 125 C, while a start-up at 27 C gives 1.92 MHz at
       tt and 2.17 MHz at ss.
     - hides bandwidth misses
     - Bandwidth and peaking after start-ups at -40, 27 and 125 C and after every ramp.
     - Open (pending row review_bandwidth_27c).
   * - R29
     - A survey whose neighbouring read saturates keeps one gain in every segment and raises no flag.
     - a calibration fails silently
     - Retry with a smaller jump; a sticky flag when the survey still fails.
     - Open (pending row review_survey_flag).
