Logic and registers
===================

The logic in ``rtl/`` runs on ckr, the reference delayed in the TDC. On every rising edge of ckr it samples the
TDC thermometer ``tdc_q`` with ``tdc_up`` and ``tdc_dn``. The decoder, the normaliser and the loop filter settle
within that cycle, and the new fine and coarse codes are registered on the next edge, so the codes follow a sample
by exactly one reference cycle. The lock detector sees the same error on the same edge.

This version holds the decoder, the PI filter, the lock detector and the register block. The sequencer has three
states so far, and the band search, gain calibration and drift tracker will join it. The ck4 port is in place for
the band-search counter and is not used yet.

==========================  ====================================================================
Module                      Contents
==========================  ====================================================================
baftune_logic               Top level, TDC sample flops, status flops
baftune_reset_sync          Two-flop reset synchroniser
baftune_tdc_decoder         Popcount of ``tdc_q`` and saturation beyond the line
baftune_reciprocal          Serial divider giving 2^20 / taps_per_period
baftune_phase_normaliser    Tap error times the reciprocal, in 2^-16 of a period
baftune_loop_filter         Gain products, integral, fine code register
baftune_lock_detector       Run-length counters and the lock flag
baftune_sequencer           Control state and the coarse code register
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
unmapped addresses read as zero.

=======  ================  ======  ===========  ===================================================
Address  Name              Access  Reset        Fields
=======  ================  ======  ===========  ===================================================
0        ctrl              rw      0x0006       [0] run, [1] ratio20, [2] hold, [3] tdc_mode
1        coarse_preset     rw      64           [6:0] coarse code while held and at the start of a run
2        fine_preset       rw      256          [8:0] fine code while held, loads the integral at a start
3        taps_per_period   rw      640          [11:0] taps per oscillator period in 1/16 tap
4        gains             rw      0x0006       [3:0] kp_shift, [7:4] ki_shift, each used up to 10
5        lock_thresholds   rw      0x260A       [7:0] lock threshold, [15:8] loss threshold, 1/256 period
8        status            r       0x0000       [0] lock, [1] saturated, [2] fine at a rail, [7:4] state
9        coarse            r       64           [6:0] coarse code
10       fine              r       256          [8:0] fine code
11       phase_error       r       0            [15:0] last phase error, signed, 1/256 period
12       integral          r       0x8000       [15:0] integral, 1/128 LSB (256 LSB reads 0x8000)
13       tdc_count         r       32           [6:0] ones in the last TDC sample
=======  ================  ======  ===========  ===================================================

The ctrl bits act as follows.

- With hold set, both codes follow their presets one edge after a write, the integral is loaded with the fine
  preset, and the filter and lock detector are idle. This is the reset state.
- With run set and hold clear, the filter updates the fine code every cycle. The first update after a start takes
  the integral from ``fine_preset`` and loads ``coarse_preset`` into the coarse code. It already uses the sample
  taken on the edge that wrote ctrl.
- With run and hold both clear, the codes stay where they are.
- ratio20 drives ``sel5`` and tdc_mode drives ``tdc_mode`` directly. Neither should change while locked.
- With tdc_mode set the filter and lock detector stop as if run were clear, because period-mode samples carry no
  phase error.

The state field reads 0 in hold, 1 with the loop idle and 7 while tracking. Codes 2 to 6 are left for the start,
band search, gain calibration, acquisition and step calibration. The saturated flag is that of the last sample
evaluated while the loop runs.

Loop arithmetic
---------------

The model copies these steps bit for bit. All divisions are floor divisions.

1. The count *c* is the number of ones in ``tdc_q``, so a single bubble moves it by at most one tap.
2. The tap error *t* is *c* - 32. Outside the window 24 to 40 the PFD sign wins over the count. With ``tdc_dn``
   alone and *c* = 64 or *c* < 24, *t* = +32 and the sample is saturated. With ``tdc_up`` alone and *c* = 0 or
   *c* > 40, *t* = -32 and the sample is saturated. A count on the wrong side of the window means the edge has
   left the line.
3. The reciprocal is *R* = 2^20 / max(taps_per_period, 256), computed serially over 21 cycles. The reset value is
   1638.
4. The phase error is *e* = *t* × *R* in 2^-16 of a period. It feeds the lock detector and the phase_error
   register, which reads (*e* + 128) / 256.
5. The gain products are *Gi* = *R* × 2^ki and *G* = *Gi* + *R* × 2^kp, with each shift limited to 10. They are
   registered, so the filter works with the values of the previous cycle.
6. The fine code is (*I* + *t* × *G* + 2^15) / 2^16, clamped to 0 … 511, where *I* is the integral in 2^-16 LSB
   before this sample.
7. The integral then becomes *I* + *t* × *Gi*, clamped to 0 … 2^25 - 1.

After a write to taps_per_period the new reciprocal reaches the lock detector 22 cycles later and the filter
24 cycles later. Until then the previous values are used.

The count above 32 (fdiv early, oscillator fast) gives a positive error, and a positive error raises the fine code,
which lowers the frequency. Step 6 takes the integral before its clamp. When the integral clamps, the proportional
term has the same sign, so the code ends on the same rail either way, and it comes off the rail one cycle after
the error changes sign.

The whole sample path, from the TDC flops through the popcount and one multiply-add to the fine code, settles
within one ckr cycle. The gain products of step 5 keep the shifts and a second adder out of that path. A trial
mapping with Yosys and ABC to the slow Liberty (1.08 V, 125 C), followed by OpenROAD fanout repair with no
placement and no wire load, left 2.9 ns of setup slack at 20 ns. The flow's placed figures replace this estimate.

Loop gains
----------

The proportional gain is *Kp* = 2^kp_shift fine LSB per period of phase error. The integral gain is
*Ki* = 2^ki_shift fine LSB per period, added every reference cycle. With a fine gain *Kf* and the reference period
*T* = 20 ns, one fine LSB held for one cycle moves the phase by *Kf* × *T* periods, which is 0.002 of a period at
100 kHz per LSB.

In the continuous approximation the natural frequency is ωn = √(*Kf* × *Ki* / *T*) and the damping is
ζ = *Kf* × *Kp* / (2 ωn). The reset gains are kp_shift = 6 and ki_shift = 0 (*Kp* = 64, *Ki* = 1). At 100 kHz per
LSB this gives ωn = 2.24 × 10^6 rad/s (356 kHz) and ζ = 6.4 × 10^6 / 4.47 × 10^6 = 1.43. Doubling *Ki* would drop
ζ to 1.01, below the 1.2 we need.

The sampled loop, with the filter above, the one-cycle latency and the oscillator as an integrator, has the open
loop gain *L*\ (z) = *Kf* *T* (*Kp* + *Ki* / (1 - z\ :sup:`-1`)) z\ :sup:`-2` / (1 - z\ :sup:`-1`). Its closed-loop
response gives these figures. The loop-gain tests in ``tests/logic`` compute them the same way and hold the reset
gains to them.

=============  ====  ====  =====  ==============  ============
Kf (kHz/LSB)   Kp    Ki    ζ      -3 dB (MHz)     Peak (dB)
=============  ====  ====  =====  ==============  ============
50             64    1     1.01   0.70            1.31
100            64    1     1.43   1.45            0.78
200            64    1     2.02   4.01            0.47
100            64    2     1.01   1.60            1.41
100            128   4     1.43   4.18            0.90
=============  ====  ====  =====  ==============  ============

The bandwidth depends strongly on *Kf* because nothing in this version measures it. Doubling *Kp* and quadrupling
*Ki* keeps ζ but almost triples the bandwidth, because the two cycles of delay add peaking near crossover. An
acquisition gear at twice the tracking bandwidth therefore needs a finer gain step than a shift.

Lock detector
-------------

A sample is good when \|*e*\| < 256 × lock threshold and bad when \|*e*\| > 256 × loss threshold. Lock sets on the
edge that evaluates the 16th consecutive good sample. While locked it clears on the 4th consecutive bad sample or
the 2nd consecutive saturated sample. Samples between the two thresholds neither set nor clear lock. The counters
and the flag are cleared whenever the loop is not running. The reset thresholds, 10 and 38, are 0.039 and 0.148
of a period, so one tap at 40 taps per period is good and seven taps are bad.

Reset
-----

``rst_n`` clears every flop at once and is released through two flops on ckr. Every output is defined while
reset is asserted, even with no ckr edge and with the TDC inputs unknown.

Verification
------------

The logic bench builds the RTL with Icarus and runs the cocotb tests in ``tests/logic``. Every test drives the
top level through its ports and compares each fine code and lock flag with a Python copy of the arithmetic above.
The reset test runs first, so it starts from power-up with every register unknown. The two closed-loop tests add a
behavioural oscillator with 100 kHz per LSB and a TDC of 40 or 50 taps per period.

=====================================  ===================================================================
Test                                   What must hold
=====================================  ===================================================================
reset_defines_every_output             No output unknown in reset, after release, or after a reset mid-run
decoder_counts_through_bubbles         Count through bubbles, phase error read back
decoder_saturates_beyond_line          ±32 taps and the saturated flag from up and dn, both ways
filter_sign_follows_count              Count 36 raises the fine code to 262, count 28 lowers it to 250
filter_latency_is_one_cycle            Code unchanged on the sampling edge, new on the next
filter_saturates_at_rails              Stops at 511 and 0 and leaves either rail one cycle after a turn
gain_shifts_stop_at_10                 Shifts above 10 act as 10
integral_accumulates_small_error       One tap for 199 cycles moves the code from 256 to 261
taps_per_period_rescales_error         Error rescaled at 50 taps, divisor clamped at 16 taps
hold_and_idle_codes                    Hold restores the presets, idle and period mode freeze the codes
loop_settles_after_phase_step          0.15 period step locks within 40 cycles at both ratios
loop_pulls_in_frequency_offset         44 and 26 LSB offsets lock within 260 cycles
lock_sets_after_16_cycles              Not after 15 good samples, set after 16
lock_drops_after_4_cycles              Kept after 3 bad samples, cleared after 4, kept between thresholds
lock_drops_on_saturation               Kept after 1 saturated sample, cleared after 2
registers_read_back                    Reset values, write and read back, read-only addresses
=====================================  ===================================================================

The bench prints ``failures`` (failed test cases, where a test that never reported counts as failed) and
``reset_unknowns`` (outputs found unknown in the reset test). It exits with an error when Icarus or cocotb cannot
run or either count cannot be read.
