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
       and 80 % fine code and the model's ramp and spur rows come with the drift tracker and the model.
   * - R2
     - Counting fdiv for 4 reference cycles in the band search ties in most starts and ends 4 to 10 bands off,
       outside the fine reach.
     - blocks lock time
     - Count ck4 for 32 reference cycles at every decision, 0.6 to 0.8 % resolution.
     - The band search and its logic bench cases (both ratios, band table shifted by 20 % each way) and the
       model's lock-time row. Not built yet.
   * - R3
     - Acquisition at four times the tracking bandwidth has 34 degrees of margin with one cycle of latency and
       goes unstable at 1.4 to 1.8 times the nominal fine gain.
     - blocks lock at high fine gain
     - Acquire at twice the tracking bandwidth, and a fixed latch tail current that keeps the fine gain within
       2 times across the code.
     - The model at the lowest and highest fine gain of each corner (not built yet). The fixed tail current is
       in the fine DAC, and the osc bench reports the fine gain.
   * - R4
     - Period-mode calibration at ff and 0.80 GHz sees too few whole intervals when ckv sits at almost exactly
       N times fref, so a healthy loop is flagged and parked.
     - blocks lock on some ff units
     - Detune the fine code during calibration so the sampling phase walks.
     - The gain calibration's logic bench case with a near-integer ratio (not built yet).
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
     - The model's peaking row at every corner (not built yet). The reset gains are computed for damping 1.2.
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
     - The model's spur row (not built yet; listed).
   * - S2
     - One band-step estimate cannot serve handovers at both ends of the fine range, because the latch's fine
       gain follows the square root of its current. A chip trained while heating then hands over at 90 % while
       cooling, 0.33 % off in frequency, and loses lock.
     - drops lock on a reversing ramp
     - Keep a step estimate for each hop direction, and ramp both ways in the model.
     - The drift tracker and the model's ramp rows (not built yet; listed).
   * - S3
     - With a noiseless reference and little DCO noise, the loop wanders across a whole 40 ps tap at a few hundred
       kHz instead of seeing white quantisation, which may reach 11.5 ps rms on its own.
     - risks the jitter row
     - Take the TDC term from a time-domain model run with the quantised TDC and the DCO noise, and shorten the
       slow-corner tap or add dither until the total meets the limit.
     - The model's jitter row (not built yet; listed). The tdc bench prints the tap delay at every corner.
   * - S4
     - A band that ends 0.65 % high can cancel the calibration's fine offset, so the sampling phase stops
       walking and every snapshot is invalid.
     - parks a good chip
     - Sweep the fine code symmetrically about mid-scale during the snapshots, and require valid high and low
       intervals.
     - The gain calibration and its logic bench case (not built yet; listed).
   * - S5
     - Extra load legs switched by the top coarse bit leave a residue of about 2 % at the code 63 to 64 boundary
       over corners, which the tracker's ordinary offset cannot cover.
     - drops lock on drift
     - No switched legs: the bands span the range with vc alone.
     - The osc bench, which simulates codes 0 and 127 and reports the least band overlap at every corner.
