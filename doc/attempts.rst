Attempts on rows not met
========================

Each row of the specification that is not met yet is listed with the attempts made on it, in order, each with
its run and its result. A row stays printed as unmet in the pending list, with its best figure, until it is met.
Figures say whether they come from the model (an estimate where the specification calls it one) or from the
schematic with estimated wire loads. "Model bench" means ``signoff sim signoff/baftune.toml model`` at the corner
named; its tables come from that corner's blocks, with the extracted dco since the core was drawn.

Lock time (lock_us, 20 us)
--------------------------

1. Band search, period, fine-gain and step calibrations in sequence, fine-gain window of 0.5 to 2 times a fixed
   default. Model bench at tt: 14 of 16 seeded starts locked in 18.0 to 21.2 us; two parked on the fine-gain flag
   near 120 C, where the gain fell under the fixed window.
2. Fine-gain window re-centred on 1e-4 of the frequency a code, scaled by the measured taps per period; band-step
   window lowered from 100 to 75 codes. Fresh-clone run of ``make check``: 19.6 us at tt, 20.14 us at ss, and at ff
   two of eight N = 16 starts parked on the step flag at -40 C, where the band step near 0.8 GHz is 56 to 62
   codes.
3. Band-step window as a share of the frequency (0.85 to 3.4 %, half and twice a default of 1.7 %), so that in
   codes it follows the measured fine gain. The model's calibration estimate on that run's ff tables now passes at
   every temperature end for both ratios (steps 61 to 160 codes). Model bench at ff on this logic: all 16 starts
   lock, worst 20.74 us (N = 20), so the row was still missed there by one start.
4. Shorter sequence, each step evaluated with the model's lock figures on the model bench tables of tt, ss and ff
   (schematic): the survey returns by restoring the integral that it left instead of moving back by the step
   estimate (18.70, 19.04, 19.68 us); the band search decides from its trial counts when both bands were tried
   after a coarse move of 8 codes or less, and counts again after larger moves, whose trials read up to 5 counts
   off while the coarse DAC settles (18.26, 19.04, 18.02 us); the integral is held for four cycles after each step
   group and the survey relocks on four samples taken after its band move (18.22, 18.22, 17.34 us). Over 40
   seeded starts a ratio the worst start is 19.42 us (ff, N = 20), against 21.48 us before. The logic bench keeps
   its three listed misses and no other.

On the extracted core the fresh-clone run gave 18.36 us at tt and 19.08 us at ss, and at ff two of eight N = 16
starts parked on the step flag again, at bands that step by up to 3.8 % of the frequency in the model's table.

5. Those steep bands were not the core's. The oscillator sweeps read the lowest bands of the table at ff while vt
   still recovered from its uic start, and now hold the bias and DAC nodes for their first 2 ns (design notes,
   held start). Fresh-clone run of f1c8031 (model): 18.06 us at tt, 19.76 us at ss and 17.86 us at ff, no start
   parked, so the row is met at every corner.

Bandwidth (bandwidth_mhz, 1.2 to 1.8 MHz)
-----------------------------------------

1. One fine gain, measured at the lock code and copied to all four segments. Logic bench case at a 1.7 times gain
   spread: 0.91 to 2.62 MHz (model).
2. A survey after the step calibration moves the lock point one band, measures that segment and sets the table on
   a line through both measured segments. Model bench at tt on the repaired fine law: 1.28 to 2.15 MHz at N = 16,
   1.33 to 1.82 MHz at N = 20; after a heating ramp the refined segment gains leave 0.72 to 1.05 MHz.
3. Fine law repaired (D4) so that the local gain spreads 1.22 to 1.48 instead of 2.2 to 3.7 times. Fresh-clone
   run: worst 2.11 MHz at tt and 1.12 MHz at ss (model). The high end sits in the segments that the two-point
   line extrapolates to; the low end follows the ramp's refinement.
4. The survey's two fine-gain measurements are placed at their own codes, and every segment takes the gain at its
   centre code (112, 208, 304, 400) on the line through them. The survey goes up from a settled code below 256
   and down from one above, so that the two codes span most of the window, and the model reads the gains only
   after the segment reciprocals have taken the survey's table (the earlier figures were read while every
   segment still held the first measurement). Model figures on the model bench tables of the extracted core:
   1.38 to 1.90 MHz at tt, 1.32 to 1.76 MHz at ss and 1.26 to 1.89 MHz at ff after start-up, peaking up to
   1.15 dB, lock time unchanged. At the end of the temperature ramps the loop runs at 1.03 to 2.76 MHz at tt and
   0.85 to 3.72 MHz at ff, because the local fine gain at a fixed code falls by about 25 % from -40 to 125 C at
   tt and nothing measures it in lock (printed as bandwidth_mhz_after_ramps). Track gains designed with the ckr
   edge 0.27 of a period after the reference gave 1.29 to 1.77, 1.23 to 1.64 and 1.18 to 1.76 MHz after start-up
   on the same tables, and were taken back out because the closed-loop benches, which run the track gear on
   those gains, could not be rerun at every corner with them.

Jitter (jitter_ps, 13 ps, estimate)
-----------------------------------

1. First-cut fine law, tt tables: 14.4 ps at N = 16 and 12.2 ps at N = 20 (model estimate); the flicker of the
   ring's loads and secondary pair dominate, with the 1/f^3 corner near 2 MHz above the loop bandwidth.
2. Repaired fine law (D4): 15.6 to 15.7 ps at tt; the repair doubled the vt tuning gain (-549 MHz/V at tt), so the
   vt noise of the fine DAC and bias became the largest share (10.2 to 11.3 ps).
3. Fresh-clone run: 18.6 ps at tt and 14.5 ps at ss (model estimate), vt still the largest share.

4. Low-pass between the bias core and its output mirror (rhigh in series, cap_cmim to ground), .noise at tt on
   the extracted core: the vt share fell from 12.3 to 7.6 ps (0.3 Mohm, 1.4 pF) and 3.6 ps (0.6 Mohm, 5.8 pF),
   but a time constant of 0.4 to 3.4 us puts the bias far outside the 0.2 us start step, since the block has no
   enable or fast-start path. Not adopted.
5. Bias core as sixteen parallel units of every device at the same node voltages, output mirror unchanged
   (0.3 to 0.5 mA more). A .noise breakdown at tt had shown the bias core setting 12.0 of the 12.3 ps vt share.
   Model bench at tt on the extracted core: 12.4 ps (estimate), vt share 4.2 ps and vt noise 29.6 nV/rtHz at
   1 MHz (91.1 before); at ss 13.5 ps (estimate), where the ring's loads (9.4 ps) and the TDC share (7.7 ps)
   remain. The TDC share at ss is mostly an idle pattern of the loop at the 37 ps tap: a model run with no
   oscillator noise still gives 8.8 ps, and the white quantisation figure (3.4 ps) is reached only with four
   times the noise. The fine DAC DC law moved by at most 0.35 mV (1.2 mV at ff and 125 C, where the start-up
   device's leakage now counts sixteen times less), and the osc bench at tt by at most 0.011 %. Adopted.

The next attempts are in the drawn core: longer ring load devices for their flicker (the largest share), and a
dithered or finer TDC against the idle pattern.

The stretch row (jitter_stretch, 10 ps, estimate) is the same figure against a lower bar, and these five attempts
are its attempts: its best figure is 12.4 ps at tt (13.5 at ss, 13.8 at ff), and by the shares above it stays out of
reach until the ring's load flicker and the TDC's idle pattern come down.

Peaking (peaking_db) and spur (spur_dbc)
----------------------------------------

Both are met wherever the model prints them (1.14 and 1.27 dB, -186.6 and -174.3 dBc at tt and ss in the
fresh-clone run). At ff the model printed none, because the N = 16 calibration parked on the step flag at
-40 C; attempt 3 on the lock time is the attempt on both rows at ff.
With the held start of the sweeps (lock time, attempt 5) the fresh-clone run of f1c8031 printed both at every
corner: peaking 1.20, 1.20 and 1.07 dB, spur -176.5, -154.7 and -165.4 dBc at tt, ss and ff (model), all met.

Ramp lock (ramp_drops, 0) and ramp phase (ramp_phase_ps, 200 ps)
-----------------------------------------------------------------

1. Tracker with one step estimate per direction, each refined by its own handovers by an eighth. Synthetic
   tables: 17 handovers a ramp, every one dropping lock (kicks 1.4 to 2.6 MHz), estimates 119 / 106 codes against
   205 / 180.
2. Every handover's residual corrects both directions' estimates with a gain of a half, keeping their
   difference (R13); the residual wait counts track-gear cycles only. Model bench at tt on the first tables: 20
   drops, 687 ps, kicks up to 4.1 MHz.
3. Repaired fine law (D4). Fresh-clone run: 27 drops and 721 ps at tt, 37 drops and 1254 ps at ss, kicks up to
   5.1 and 8.2 MHz (model). The kicks come from the coarse ladder's segment boundaries, where every eighth band
   step is 22 to 36 fine codes larger than its neighbours; two step estimates cannot follow that pattern.

4. Coarse DAC with a sense tap (branch ``ladder``, not on main). Tap 0 of every segment is read from the ladder
   node itself through a third switch that carries no current, so each string switch's drop falls into one step
   instead of both drops into the boundary step, and the string's head and tail resistors (270 and 188 ohm
   against 360 ohm units) and the string switches (about 90 ohm at the corners whose bands use each node) are
   sized to make the boundary step equal its neighbours. DC sweep of every code on the schematic (coarse DAC
   alone): the worst boundary step inside each corner's band fell from 9.5 to 40.6 % to 2.1 to 6.7 % of its
   neighbours. Model bench at tt on that branch (model figures): 23 drops and 459 ps against 26 and 533 ps, kicks
   up to 3.4 MHz, so the boundary steps are one cause of the drops but not the only one. The settling across a
   boundary grew from 7.03 to 8.82 ns at ss (block bench) through the added junction capacitance, and the
   change stays off main until it is rerun at every corner of every bench.

The held start of the oscillator sweeps changed the model's tables: on them the model bench at tt gives 13 drops
and 309 ps, and at ff 16 drops and 559 ps (model). The next attempt is in the tracker, which knows from the coarse
code when a handover crosses a ladder boundary.

5. Coarse DAC as one string of 128 equal units (branch ``dac``, not on main), with the turning ramp added to the
   rows. At DC every step lies within 0.31 % of its neighbours (osc and block benches at tt and ss, schematic
   DAC), but the fresh-clone CI run of b1d5353 gave, at tt, 81 drops, 1677 ps and kicks up to 9.6 MHz over the
   four ramps, and 5 of 64 starts parked: the DAC's vc in the running ring lies up to 0.66 of a step off its DC
   value, which bends the model's band table (design notes, coarse DAC as one string).
6. Frequency-step tracker (R19, branch ``logic`` at 599db98, not on main): it meets the logic bench's hop cases
   (0.89 and 0.56 MHz kicks with lock held, against 3.99 MHz with lock lost on the present tracker), but synthesis
   then maps about 80,000 cells against 40,155 and the floorplan's ckr setup slack falls to -4.3 ns, so it is not
   in the design and was not run in the model's ramps.
7. Serial frequency-step tracker (R19, in the design): the same conversion of each direction's step from a
   frequency into codes, done one bit a cycle between hops. The logic bench's hop cases kick 0.89 and 0.64 MHz
   with the lock held, synthesis maps 32,666 cells against 30,149 and the floorplan keeps +0.67 ns of ckr setup
   slack (design notes, the serial frequency-step tracker). Its ramp figures come from the model bench of the
   next whole CI run.

On the present design over the four ramps (heating, cooling, reversing and turning, both ratios; model bench at
each corner on a fresh clone of 9e9ba8c) the rows give 37, 88 and 37 drops and 455, 778 and 518 ps at tt, ss
and ff (model).

8. One-string coarse DAC and serial frequency-step tracker together, first run in the ramps. Model bench on
   branch os_ramps at b2d3c2a, one run a corner (``signoff sim signoff/baftune.toml model --corner CORNER``,
   extracted dco, schematic coarse DAC), model figures:

   ==========================================  ===========  ===========  ===========
   Figure                                      tt           ss           ff
   ==========================================  ===========  ===========  ===========
   ramp_drops (N = 16, N = 20)                 1 (1, 0)     51 (18, 33)  9 (2, 7)
   ramp_phase_ps                               196.3        274.8        271.8
   largest kick (MHz), N = 16                  0.90         1.46         1.41
   largest kick (MHz), N = 20                  1.08         1.88         1.70
   largest first kick after a turn (MHz)       1.00         1.78         1.70
   lock_us over 64 starts a ratio              18.16        18.78        18.58
   lock_misses                                 0            0            0
   bandwidth_mhz                               2.00         2.27         1.95
   peaking_db                                  1.06         1.15         1.05
   jitter_ps (estimate)                        11.56        13.27        12.88
   spur_dbc                                    -171.1       -159.6       -165.2
   ==========================================  ===========  ===========  ===========

   The ramp rerun on the same tables (design notes, ramps on the one-string DAC with the serial tracker) gave the same figures and split
   every handover. At tt the one drop follows the first down-hop of the reversing ramp (N = 16, 101.9 C, -0.90 MHz,
   -196 ps 15 cycles later), where the segment gains held from the cold start are 17 to 27 % above the band's. At
   ss the drops are of two kinds. On the monotonic ramps every hop kicks -1.0 to -1.5 MHz and the kick does not
   shrink from hop to hop, because the step in the tracker's units drifts by about 0.55 MHz a hop (N = 20 heating:
   gain of segment 0 held 7 % high at -27 C and 25 % low at 124 C) and half of each residual leaves twice that
   behind. The first hop after a turn then takes the other direction's step, which the residuals of this direction
   have set, and kicks up to 1.8 MHz. On top, every hop leaves 95 to 155 ps of phase at ss (37 to 69 ps at tt and
   ff) from the fine DAC's lag (8.6 ns at ss) against the coarse DAC's (-0.5 ns), negative on hops down, where it
   adds to the negative kicks, so the worst peaks are down-hops (-275 ps at 102.8 C, N = 16 reversing). At N = 20
   a peak of 140 to 160 ps held for four cycles already drops lock (0.15 of a period).
9. The hop's first fine code goes a quarter of the move further for one cycle, 5 ns of the band step against the
   fine DAC's lag (RTL and twin, commit 7396c4e together with attempt 10). Ramp rerun at ss, with the tracker of
   attempt 8 otherwise (tt and ff were not run on this change alone): 36 drops and 273.4 ps. The first period on
   the new band now holds that step by design, so the printed kick reads 4.8 MHz.
10. A trend of the band step from hop to hop, learnt from a quarter of each residual and signed by the hop's
    direction, added to the next hop up and taken off the next hop down, with attempt 9 (commit 7396c4e). Ramp
    rerun on the model bench's tables: 2, 14 and 11 drops and 218.7, 308.8 and 263.7 ps at tt, ss and ff; at ss
    the trend alone gave 16 drops and 314.6 ps with kicks up to 2.13 MHz. At ss the heating ramps no longer drop
    lock (0 from 12) and the cooling ramps drop once (from 6). The trend learnt on one leg does not fit the other
    direction after a turn, so the first hops after a turn kick more, the tt peak passes 200 ps, and the logic
    bench missed 5 cases against 2 (both hop cases and fine_near_20_percent_and_handover, where the synthetic
    plant's fine DAC is faster than its coarse DAC, so the quarter overshoots). Both changes were taken back out
    (062cfd4).

The design keeps the tracker of attempt 8 (the RTL and twin of b2d3c2a, on which the logic bench again misses only
the two band_step_071 cases and ``python3 -m pytest -q tests`` passes 642 tests), so the rows stand at 1, 51 and 9
drops and 196.3, 274.8 and 271.8 ps (model). By the ramps they are out of reach on this tracker while the segment
gains keep their start-up values: the two directions' paths cross different segments, whose held gains drift apart
by up to 20 % over the ramp, and no correction from the residuals of one direction can set the other's step. The
next attempt is the fine gain measured in lock (R16), and the fine DAC's lag against the coarse DAC's measured on
the chip or matched in the circuit, since a fixed feed-forward suits only some corners.

Model agreement (settle.agreement_pct)
---------------------------------------

1. Settling run against the model's step response from the same presets at tt: 65.9 %.
2. Settling run presets from the model's calibration on the bench's own tables (D6) and the fine DAC's DC law read
   at every code (D8). Fresh-clone run: 65.9 % at tt, 55.9 % at ss, 7.95 % at ff.
3. The closed-loop decks' TDC reads about 1.2 taps more than its stand-alone sweep. Driving fdiv as the deck
   does explains about 15 ps of it; the rest is open, and it moves the transistor loop's rest point away from
   the model's.
4. The cause of that offset was found: the stand-alone sweep was integrated too coarsely (next part of the design
   notes). With the sweep run at trtol=1 and dithered offsets (not on main), the settling run at ff gave
   26.8 % against 26.0 % without it, so the zero was not what held the agreement back. The miss sits in the
   cycles after the first code move: the transistor loop gains 48 ps in one cycle against the model's 19 ps,
   because vt overshoots to 2.3 times its step 1 ns after the move, while the model's single fine DAC
   waveform (224 to 288, across the carry) first swings the other way. Waveforms for the code moves that the
   loop makes are the next attempt. With the held start and the current logic the settling runs gave 112.6 %
   at tt, 62.7 % at ss and 26.0 % at ff.

Logic bench (logic.failures, 0)
-------------------------------

1. Step calibration with single hops from the lock phase: parked at a band step of 0.71 of the fine range.
   Positioning cycle at half a band step and first hop toward the centre: the case calibrates.
2. Null walk before the hops, fine held two codes off alternately, reads two cycles after each hop: steps within
   about 2 % rms on a simple plant, 3.5 to 3.8 % off on the loop model's plant in both band_step_071 cases
   (R10).
3. Survey of a second segment with a line through both (R11): fine_gain_falling_1_7_times still misses, since
   one survey read saturates at a 1.7 times spread and the table stays a single gain. Logic bench at tt after
   the band-step window change: the same three misses, 38 of 41 cases pass.
4. Survey table on the line through both measurements at their codes (bandwidth attempt 4):
   fine_gain_falling_1_7_times passes (R11). Logic bench at tt (``signoff sim``): logic.failures = 2, both
   band_step_071 cases (R10), 39 of 41 cases pass. The integral-sign fault patch on a copy gives 31 failures.

Setup slack at the slow Liberty (flow_setup_slow, 0 ns)
--------------------------------------------------------

1. Stock flow, ABC speed mapping on the slow Liberty, 50 % core utilisation, repair after the built tree
   (``make flow``): -0.56 ns after that repair and -2.64 ns after global routing, at loop_filter.fine and
   registers.fine_gain. The paths from q_sample to the fine code are about 180 cells deep.
2. ABC area mapping in the same flow: 34,500 cells against 43,100, but -2.1 ns on the sample path already after
   the clock tree, so worse than attempt 1.

3. The logic shortened with the same value on every edge, so that the twin and every logic case stand
   unchanged (design notes, "Logic through the stock flow"): the loop filter sums each outcome of the
   sequencer's controls side by side and the controls only select, the lock detector takes the tap error's
   magnitude, the fine code's segment and the survey table's scales are registered, and ABC maps for area
   (39,726 cells against 72,867 with the speed script on the same RTL). ``make flow`` on the RTL of 98e7bfb,
   4 cores, 55 minutes: after global routing's repair +0.050 ns in the flow's two-corner session, and on the
   routed design with each Liberty corner timed alone (flow/corner_sta.tcl, read by benches/flow.py) setup
   +0.369 ns and hold +0.265 ns at the slow corner, setup +1.242 ns and hold +0.042 ns at the fast corner, 0
   detailed-routing and antenna violations, 33,608 cells, 365,043 um2 at 55.1 % utilisation. Met; CI's own run
   of the flow bench gives the figures that the README's table holds.

Logic cells (logic_cells, 15,000)
---------------------------------

1. One serial engine (a shift-add multiplier and a restoring divider, one bit a cycle) for the step calibration's
   conversions and window check, the survey's gain table, the five reciprocals and the tracker, which already had
   its own; the loop filter's third sample product and the phase normaliser's product removed, both replaced by
   sums of the same value; then clock gates and a buf_4 clock tree for the power row. ``make flow`` and the flow
   bench on that RTL (routed, 3 threads): 23,386 cells on 255,219 um2, against 37,312 cells on 410,671 um2 in the
   fresh-clone CI run of e4e5dae. Yosys's own mapping of the RTL onto the slow Liberty, module by module, puts
   about 4,300 cells in the loop filter (two sample products, two gain products and their shifts), 2,800 in the
   tracker, 2,200 in the step calibration, 1,800 in the survey, 1,000 in the engine and 1,100 each in the
   sequencer, the period analyser and the register file; the flow adds some 1,500 buffers. The row stays open.
