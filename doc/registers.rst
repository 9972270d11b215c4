Logic and registers
===================

The logic in ``rtl/`` runs on ckr, the reference delayed in the TDC. On every rising edge of ckr it latches the
TDC word ``tdc_q`` with ``tdc_up`` and ``tdc_dn``, and the codes it computes from that sample are registered on
the next edge, so a sample taken at reference edge *k* moves the DAC codes on ckr edge *k* + 1. A sequencer
starts the loop from reset by itself: it finds the band, measures the TDC's taps per period, locks in the acquire
gear, measures the fine gain and both band steps with the loop open, and then tracks. The only other clock is
ck4, which drives the band-search counter.

``model/logic.py`` is a bit-exact copy of the RTL for the loop model and the logic bench.

==========================  ====================================================================
Module                      Contents
==========================  ====================================================================
baftune_logic               Top level, TDC sample flops, status flops
baftune_reset_sync          Two-flop reset synchroniser
baftune_tdc_decoder         Popcount and the rising-edge rule
baftune_loop_filter         Segment gains, integral, fine code register
baftune_lock_detector       Run-length counters, the lock flag and the phase error's magnitude
baftune_sequencer           States, coarse code, the engine's grants
baftune_engine              Serial shift-add multiplier and restoring divider shared by all below
baftune_reciprocals         Period and segment reciprocals, divided on the engine
baftune_band_search         Binary search on the ck4 count
baftune_period_calibration  Taps per period from period-mode snapshots
baftune_gain_calibration    Fine-gain jumps and their walks
baftune_step_calibration    Band-step hops, their conversion to codes and the window check
baftune_survey              Second gain measurement and the gain table
baftune_tracker             Handovers and the band steps held as frequencies
baftune_segment             Segment of a fine code
baftune_clock_gate          Clock gate: the kit's integrated gate in the flow, a latch in simulation
baftune_band_counter        ck4 counter behind a two-flop synchroniser
baftune_period_analyser     First whole high and low interval of a period-mode snapshot
baftune_registers           Register file and read multiplexer
==========================  ====================================================================

Ports
-----

==========  ======  =========  ==============================================================
Port        Width   Direction  Function
==========  ======  =========  ==============================================================
ckr         1       in         Logic clock, fref delayed by at least 3 ns
rst_n       1       in         Reset, asserted low, released on the second ckr edge
ck4         1       in         Divider output at 250 or 200 MHz (band-search counter)
tdc_q       64      in         Thermometer, ``tdc_q[0]`` is the first tap
tdc_up      1       in         fref came before fdiv
tdc_dn      1       in         fdiv came before fref
reg_we      1       in         Write strobe, sampled on the ckr edge
reg_addr    5       in         Word address
reg_wdata   16      in         Write data
reg_rdata   16      out        Read data, combinational from ``reg_addr``
coarse      7       out        Coarse DAC code, registered
fine        9       out        Fine DAC code, registered
tdc_mode    1       out        0 phase mode, 1 period mode
sel5        1       out        1 divides by 5 (N = 20)
lock        1       out        Lock flag
==========  ======  =========  ==============================================================

Register map
------------

Every register is 16 bits wide. Unused bits read as zero, writes to read-only addresses are ignored, and
unmapped addresses read as zero. Registers 3 to 9 are also written by the calibrations, so
reading them gives the values in use. A host write wins over a result on the same edge.

=======  ====================  ======  ========  =====================================================
Address  Name                  Access  Reset     Fields and unit
=======  ====================  ======  ========  =====================================================
0        ctrl                  rw      0x000A    [0] run, [1] ratio20, [2] preset_start, [3] tracker,
                                                 [4] track_start
1        coarse_preset         rw      64        [6:0] coarse code of a preset start
2        fine_preset           rw      256       [8:0] fine code of a preset start
3        taps_per_period       rw      640       [11:0] TDC taps per oscillator period, 1/16 tap
4 to 7   fine_gain0 to 3       rw      5120      Local fine gain of segments 0 to 3, 2^-16 tap per
                                                 code per reference cycle (5120 is 0.078)
8        step_up               rw      2720      Band step for a coarse step up, 1/16 fine code
9        step_down             rw      2720      Band step for a coarse step down, 1/16 fine code
10       track_proportional    rw      0x0A83    [7:0] mantissa, [12:8] shift of the normalised gain
11       track_integral        rw      0x10AC    as above
12       acquire_proportional  rw      0x0AD4    as above
13       acquire_integral      rw      0x0FE1    as above
14       lock_thresholds       rw      0x260A    [7:0] lock, [15:8] loss, 1/256 period
16       status                r       0         [0] lock, [1] saturated, [2] fine at a rail,
                                                 [3] track gear, [7:4] state
17       flags                 r       0         [0] band, [1] period, [2] fine_gain, [3] step,
                                                 [4] rail, [5] acquire
18       coarse                r       64        [6:0] coarse code
19       fine                  r       256       [8:0] fine code
20       phase_error           r       0         Last phase error, signed, 1/256 period
21       integral              r       0x8000    Integral, 1/128 code (256 codes read 0x8000)
22       tdc_count             r       32        [6:0] ones in the last TDC sample
23       band_count            r       0         [9:0] last band-search count, valid while stopped
=======  ====================  ======  ========  =====================================================

The fine code segments are 0 to 159, 160 to 255, 256 to 351 and 352 to 511, which puts four equal segments
over the tracking window of codes 64 to 448.

Control and states
------------------

With run clear the logic is idle (state 0). Both codes follow their presets, the integral holds fine_preset, and
the lock detector and flags are cleared. Setting run starts the sequencer on the next edge, and clearing it
returns to idle from any state.

=====  =========  ==============================================================================
State  Name       What happens
=====  =========  ==============================================================================
0      idle       Codes follow the presets
1      start      Fine code at 256 and coarse at 64 for 10 cycles while bias and DCO settle
2      band       Band search on the ck4 count, fine code at 256
3      period     Taps per period in period mode at a detuned fine code
4      acquire    Loop closed with the acquire gains
5      gain       Fine-gain calibration, loop open during the jumps
6      step       Step calibration, loop open during the hops
7      track      Loop closed with the track gains, drift tracker, lock
8      park       Failure. Fine code 256, coarse held, loop open, until run is cleared
9      survey     Band move for the survey of a second segment, and back
=====  =========  ==============================================================================

A start with preset_start set skips states 1 to 3, 5, 6 and 9. The edge after the run write loads coarse_preset,
takes fine_preset into the integral and already updates the fine code from the sample latched on the write edge.
The loop then runs in the acquire gear (or in the track gear with track_start set) from the values in registers 3
to 9. The bench shell ``benches/loop/loop_shell.sv`` makes such a start from its parameters.

A start with preset_start clear runs the whole sequence: start, band, period, acquire, gain, step, survey (with
a second gain measurement), track. On the model bench's tables of the schematic (``model.run.lock_figures``, both
ratios, 8 seeded starts, model) the longest time from the run write to lock is 18.2 us at tt, 18.2 us at ss and
17.8 us at ff.

Loop arithmetic
---------------

The model copies these steps bit for bit. Shifts of signed values are arithmetic, so they round down.

1. The count *c* is the number of ones in ``tdc_q``.
2. A sample counts only when it holds a rising edge of fdiv, that is ``tdc_q[0]`` = 1 and ``tdc_q[63]`` = 0.
   The tap error is then *t* = *c* - 32. Any other sample is saturated. It reads *t* = +32 with ``tdc_dn`` alone
   and -32 with ``tdc_up`` alone. With both or neither, ``tdc_q[63]`` decides (1 gives +32).
3. The period reciprocal is *R* = 2^20 / max(taps_per_period, 256), divided on the engine, and the phase error
   is *e* = *t* × *R* in 2^-16 of a period.
4. Each segment has its codes per tap *r* = 2^24 / max(fine_gain, 1024) in 2^-8 code per tap, divided on the
   engine.
5. A gain word with mantissa *m* and shift *s* gives (*r* × *m* × 2^8) >> *s* in 2^-16 code per tap, limited
   to 2^24 - 1. The proportional gain *Gp* and the integral gain *Gi* are formed this way from the segment of
   the present fine code and the gear in use, and are registered, so a change of segment or gear acts one edge
   late.
6. The fine code is (*I* + *t* × (*Gi* + *Gp*) + 2^15) >> 16, limited to 0 to 511, where *I* is the integral in
   2^-16 code before this sample. The integral becomes *I* + *t* × *Gi*, limited to 0 to 2^25 - 1. In the first
   4 cycles of the relock after a step group the integral is held at *I*.

A count above 32 (fdiv early, oscillator fast) gives a positive error, which raises the fine code and lowers the
frequency. The fine sum takes the integral before its limit, so a limited integral and the proportional term,
which then has the same sign, end on the same rail.

A written taps_per_period or fine-gain register is stale until the engine has divided its new value, 18 edges
for each division when the engine is free. Stale segments that hold the same gain share one division, so the
four equal writes of a calibration cost one. Until then the previous values are used, so a preset start that
writes four different gains and the taps must write them at least 100 edges before the run write
(``model.logic.preset_writes`` waits 104).

Loop gains
----------

The filter turns the tap error into fine codes through the segment's fine gain *g* before the gains act, so the
loop gains are the normalised *kp* × *g* and *ki* × *g*, the same at every corner and code when *g* is right.
They are designed on the sampled loop with its one cycle of latency,
*L*\ (z) = (*Kp* + *Ki* / (1 - z\ :sup:`-1`)) z\ :sup:`-2` / (1 - z\ :sup:`-1`), by ``model/gains.py``, which
prints the register words. Its test holds the reset words to its output. The code takes effect on the ckr edge,
4.3 to 7.0 ns after the reference on the extracted core, and that extra lag puts the loop 4 to 7 % above these
figures (the model's bandwidth figures include it).

=======  =================  ===========  ===============  ============  ==========  =======
Gear     kp × g             ki × g       -3 dB (MHz)      Peak (dB)     Damping     Words
=======  =================  ===========  ===============  ============  ==========  =======
Track    131 / 1024         172 / 2^16   1.50             0.99          1.25        0x0A83, 0x10AC
Acquire  212 / 1024         225 / 2^15   3.00             1.08          1.25        0x0AD4, 0x0FE1
=======  =================  ===========  ===============  ============  ==========  =======

A fine gain estimated 5% high leaves the track gear at 1.41 MHz with a damping above 1.2.

The acquire gear runs until 8 consecutive samples lie within the lock threshold, and the track gear follows by
itself. After a preset start, or once the calibrations are done, that is the end of acquisition. During the full
sequence the acquire gear also relocks the loop between the calibration measurements.

Band search
-----------

The ck4 counter counts the edges of a window of 32 reference cycles. The window flag passes two flops on ck4
both to start and to stop the count, so the count holds exactly the ck4 edges of the window. The logic reads it
one cycle after the window closes and restarts the next window on the same edge. The target is 8 × *N* (160 or
128 counts).

The search is binary over the 7 coarse bits from 64 down, keeping a bit when its count is at or below the
target, with the fine code at 256. Of the band found and the band above it, the one nearer the target is taken,
so the fine code needs at most half a band step from mid-scale. The band above is not considered when the band
found lies within 1 count of the target.

The band found is the last band kept and the band above it is the last band dropped, so both have been counted
by the time the last bit is decided. Their trial counts are used when both bands were tried after a coarse move
of 8 codes or less, which is the case unless the lower four bits of the band found are all 0 or all 1. A trial
after a move of 16 or 32 codes reads up to 5 counts off while the coarse DAC settles, so in the other cases the
band found is counted again, and then the band above, each after a move of one code. The search takes 7
windows of 33 cycles (4.6 us), or 8 to 9 windows when it counts again. The band flag is set when the band found
is 127 with a count more than 2 below the target, or 0 with a count more than 2 above it.

Period calibration
------------------

The line runs in period mode (``tdc_mode`` = 1) at a detuned fine code, so the sampling phase walks across the
ckv period from one snapshot to the next. A band whose count is at or above the target is detuned upwards in
frequency (fine code 128, or 64 when the count is within 1 of the target), and a slower band downwards (384, or
448). This keeps ckv at least 0.3% from *N* times fref with a fine range of 3% or more.

After two cycles for the mode change, every snapshot gives its first whole high interval and its first whole
low interval, each bounded by the opposite level on both sides and at least 4 taps long. The first 16 of each are
summed, and the sum is taps_per_period in 1/16 tap. On the same edge every segment's fine gain is set to the
default for that period (see below), so the acquire gear starts near its design bandwidth at every corner. The
period flag is set when 256 snapshots do not give 16 of each. The result is the period at the detuned code, which differs from the lock period by the detune (up to about
2%). Two more cycles in phase mode follow before the loop closes.

Fine-gain calibration
---------------------

With the loop settled, the fine code jumps by 16 codes each way from a centre 0 to 3 codes above the rounded
integral (2, 0, 1, 3 for successive pairs, so that the reads do not all round alike), *W* cycles each, with one
cycle at the centre after each jump. The pair's walk, from the reads before, between and after the jumps,
is 2 × 16 × *W* × *g* taps. A relocked loop leaves a small frequency error, which cancels within the pair, and
the pairs alternate which way they jump first, which cancels a steady drift of that error.

A first pair with *W* = 8 chooses *W* for the pairs that follow: 32 cycles if it walked under 8 taps, 16 if under
16, else 8. Four pairs follow at 8 or 16 cycles and two at 32, so the total walk is 128 × 16 × *g* taps at 16 and
32 cycles (*g* = total × 32 in 2^-16 units) and half that at 8 (*g* = total × 64). The result is written to all four
segments. The relocks between pairs need 4 good samples, because the pair cancels what the relock leaves.

After the step calibration the survey moves the lock point one band up or down, as a handover does. It moves up
when the settled code lies below 256 and down otherwise, so that the two measurements span most of the window,
provided that band exists, its lock code lies within 32 to 479 and falls in another segment. After a relock of 4
good samples, all taken after the move, a probe pair and two pairs measure the gain there. Every segment then
takes the gain at its centre code (112, 208, 304 and 400) on the straight line through both measurements, each
placed at its own code:

*g*\ :sub:`s` = *g*\ :sub:`m` ± ((*g*\ :sub:`v` - *g*\ :sub:`m`) × (*c*\ :sub:`s` - *c*\ :sub:`m`) × *Q*) >> 16,

with *g*\ :sub:`m` and *c*\ :sub:`m` the first measurement and the integral code it ended on, *g*\ :sub:`v` the
survey's, and *Q* = 2^20 / max(step, 256) for the step register of the survey's direction (the two codes lie one
band step apart). The sign is + after a survey up. Each value is limited to half to twice *g*\ :sub:`m`. *Q* and
the first centre's scale are worked out on the engine while the survey measures. Then the lock point moves back
with the integral restored to the value it had settled on before the survey, and in the track gear that follows
the engine works out one segment's value at a time and writes it as it lands, so the table and its reciprocals
are complete some 80 to 150 cycles after the survey ends, which can be after the lock flag rises. A move back by the step
estimate would miss by the change of fine gain between the two lock codes, up to 8 codes at ff. A survey read that
saturates leaves the single gain in all segments, and nothing is surveyed when neither side qualifies.

On the model bench's tables of the extracted core at tt and ss the table holds the local gain at every segment
centre within 9 % at both temperature ends and ratios, where that gain changes by up to 1.5 times across the
window (``model.run.locked``, model). The two-pair survey reads within 2 to 8 % (its walk is quantised to
about 4 %), and the line cannot follow the bend of the fine law beyond the two measured codes, which sets most of
the remaining error.

The default fine gain is 1e-4 of the frequency per code (100 kHz a code at 1.00 GHz). In the units of the
registers it is 8.25 times taps_per_period at N = 20 and 6.5 times at N = 16, so the window follows the tap of the
corner. The fine_gain flag is set when a read saturates or the gain lies outside half to twice the default, that
is 4.125 to 16.5 times taps_per_period at N = 20 and 3.25 to 13 times at N = 16.

Step calibration
----------------

The loop is settled, then opened with the fine code held two codes off the integral, alternately up and down from
group to group, so that the reads do not all round alike. A group begins with one cycle at half a band step towards
the side of mid-scale, then an 8-cycle walk at the held code measures the remaining frequency error. The first
group takes the half step from step_up, the later ones from the first group's four up hops. When the null walk
reaches 4 taps or more, as it can at a high fine gain, the held code is corrected by the walk over the gain
instead, so the hops stay within the line. Eight hops follow, alternately up and down and starting towards the line
centre, each one cycle long with a cycle at the base band after it. A hop is read from the samples before and two
cycles after it, so the ckr delay and the DAC settling do not split it. The group leaves the phase up to a period
off with the frequency unchanged, so for the first 4 cycles of the relock that follows the integral is held and
only the proportional path acts. This avoids the slow integral tail that a phase step leaves in the acquire gear.
Four groups give 16 hops each way. Each total, corrected by the null walk where it was not used to correct the held
code, gives the step as total × *r* / 256 in 1/16 code with the codes per tap *r* of the segment in use when the
last group ends. The engine converts the first group's up walk before the second group is placed and both walks
after the last group, and the calibration waits for it where the relock is shorter. No room in the fine range is
needed.

The step flag is set when a read saturates, the coarse code has no band on one side, or either step lies outside
0.5 to 2 times its default as a share of the frequency. The default is the reset value of step_up and step_down,
170 codes at the default fine gain of 1e-4 of the frequency a code, so 1.7 % of the frequency. The check is
step × fine_gain of the present segment within 1360 to 5440 times the default fine gain for the taps_per_period
register (0.85 to 3.4 % of the frequency). In codes the window then follows the measured fine gain: at ff and
-40 C, where the gain near 0.8 GHz is 1.6e-4 of the frequency a code, a step of 56 codes (0.9 %) passes. The
bands of the schematic near 0.8 and 1.0 GHz step by 0.9 to 2.4 % at every corner and temperature end
(model bench tables of the schematic at tt, ss and ff), and the 0.71 of a 4.5 % fine range that the first cut
showed at ss is 3.2 %. The check runs on the engine while the survey measures, with the gain of the segment in use
when the steps were written, and a step outside the window parks the loop where the survey would return to the
track gear.

Tracking and drift
------------------

In the track gear, with the tracker bit set, the integral is watched. When its code reaches 461 (90% of the fine
range) and a lower band exists, the coarse code steps down and the integral moves down on the same edge. At 51
(10%) the coarse code steps up and the integral moves up. The sample of that edge moves no code otherwise.

The tracker holds each band step as a frequency: the step register times the fine gain of the integral's
segment, taken when the step calibration writes step_up and step_down, or at a preset start. The integral moves
by that frequency turned into codes along its path towards the nearer end of the range. Each segment's room
times its fine_gain register is taken off until the rest fits in one segment, and the rest is divided by that
segment's gain. The conversion runs over and over in the background, 56 to 94 cycles each, and a handover moves
by the last one. After the steps change, no handover is made until a conversion of the new steps has finished.

After 64 more cycles in the track gear the integral's change since the move, times the gain of its segment, is
the residual of the estimate. Half of it is added to both frequencies (subtracted after a step down), which
keeps their difference, and no handover is made in between. The count holds while a handover that lost lock is
re-acquired, so its residual still corrects the estimates. step_up and step_down keep the step calibration's
codes and are not written in the track gear.

Lock detector
-------------

A sample is good when it is not saturated and either \|*e*\| < 256 × lock threshold or its tap error is -1, 0
or +1. The second rule is needed because a tap at the slow corner (41 ps) is longer than the threshold at
1.00 GHz, and a settled loop dithers by a tap. A sample is bad when \|*e*\| > 256 × loss threshold. A sample counts as saturated also when the fine code sits at a rail with no band
left on that side. Lock sets in the track gear on the 16th consecutive good sample (the last 8 or more of the
acquire gear count) and clears on the 4th consecutive bad sample or the 2nd consecutive saturated one. A loss in
the track gear returns to the acquire gear with the codes kept. The counters and the flag are cleared whenever
the loop is open. The reset thresholds, 10 and 38, are 0.039 and 0.148 of a period.

In the full sequence the acquire gear moves to the next band when the fine code has sat at a rail for 16 cycles
(coarse up from code 0, down from 511, fine code back to 256). It gives up after 255 cycles without settling, and
a relock during a calibration after 255 cycles. The sequence then starts again from state 1. The third such time-out since the last
lock parks the loop with the acquire flag.

Failure flags
-------------

==========  ======================================================================
Flag        Set when
==========  ======================================================================
band        No band reaches the target within 2 counts
period      256 snapshots give fewer than 16 whole high and 16 whole low intervals
fine_gain   A read saturates, or the gain lies outside 0.5 to 2 times its default
step        A read saturates, no band on one side, or a step outside 0.85 to 3.4 % of f
rail        The fine code sat at a rail with no band left while the loop ran
acquire     Three time-outs of the acquire gear or a relock since the last lock
==========  ======================================================================

Every flag except rail parks the loop. Flags stay set until run is cleared.

Reset
-----

``rst_n`` clears every flop at once, in both clock domains, and is released through two flops on ckr. Every output
is defined while reset is asserted, even with no ckr edge and with the TDC inputs unknown.

Timing
------

The sample path, from the TDC flops through the popcount and one multiply-add to the fine code, settles within
one ckr cycle, because the gain products are registered a cycle ahead. The sample path and the gain products are
the only parallel products. Timing on the Liberty models and the cell count are checked in the flow.

Three clock gates (``baftune_clock_gate``) stop ckr where nothing changes: at the band search, the period,
fine-gain and step calibrations and the survey in the track gear and in park once the engine holds no job of
theirs, at the reciprocals between writes of their registers, and at the register file between writes. Every
register behind a gate keeps its own enable, so the gates change power alone.

Arithmetic engine
-----------------

Every product and quotient outside the sample path is worked out on one serial engine. A product takes one cycle
for each multiplier bit up to the highest one that is set, one cycle that shifts it into place and the cycle in
which it is read; a quotient takes 16 cycles and the one in which it is read. A client that owns the result may
start its next job on that cycle. Otherwise a client starts only when no job is under way, in this order of
priority, and the tracker drops a conversion as soon as a calibration waits.

=====================  ================================================  =============================================
Client                 Jobs                                              When
=====================  ================================================  =============================================
Reciprocals            2^20 / taps_per_period, 2^24 / fine_gain          after each write of those registers
Step calibration       first group's up walk × *r*                       after the first group, before the second is
                                                                         placed
                       up walk × *r*, down walk × *r*                    after the last group, before the steps are
                                                                         written
                       default gain × 1360, each step × segment's gain   while the survey measures, checked where it
                                                                         returns
Survey                 2^20 / step, *Q* × (112 - *c*\ :sub:`m`)           after its move, while it measures
                       gain change × each segment's scale                after it returns, one segment a job
Tracker                steps × gain, residual × gain, path conversion    at every other time, conversions repeated
=====================  ================================================  =============================================

Over the 64 seeded starts a ratio, on the tables that the model bench measured at tt, ss and ff on the extracted
dco (``signoff sim`` at each corner, model), the step calibration takes 8 to 9 cycles more at its worst than with
parallel products (187, 185 and 191 cycles against 178, 177 and 183 at tt, ss and ff), and a survey with nothing
to survey up to 3 more.

Verification
------------

``tests/test_logic_twin.py`` runs the RTL in Icarus in lockstep with the twin on vector files and compares the
codes, lock, state and a register read every cycle. Its scenarios cover preset starts with random register
traffic and restarts, full starts at both ratios with heating and cooling drift and handovers, and the band,
period and fine-gain failures. It also holds the calibrations of a simple oscillator model to 3% (taps per
period), 5% (fine gain) and 7% (steps), and the reset gains to the figures above. The logic bench in
``tests/logic`` drives the RTL with cocotb around the loop model's plant.
