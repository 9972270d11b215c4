Baftune datasheet
=================

Baftune is an all-digital PLL hard macro for IHP SG13G2 on sg13_lv devices. From a 50 MHz reference it gives
1.00 GHz (N = 20) or 0.80 GHz (N = 16) for a half-rate serializer, with a 1.5 MHz loop bandwidth. The oscillator
is a three-stage multiloop ring after "A Low-Noise Multi-GHz CMOS Multiloop Ring Oscillator With Coarse and Fine
Frequency Tuning" (Liu et al., Section II). A 7-bit resistor-ladder DAC moves the gate voltage of the PMOS loads
over 128 bands, and a 9-bit current DAC sets the tail current of the cross-coupled latch in each cell, which gives
a fine step near 100 kHz at 1 GHz. A 64-tap delay-line TDC compares the divided clock with the reference, and a PI
filter in the logic closes the loop one reference cycle after each sample.

This release is at schematic level. The logic starts the loop by itself from reset: band search, period
calibration, acquisition, fine-gain and step calibrations, tracking with the drift tracker, and lock (see the
register map). No block is drawn yet. Several rows of the specification are still missed in the loop model, as
the README's table shows, and the open items are listed in the sign-off configuration's pending list.

Operating conditions
--------------------

========================  ==========================
Quantity                  Range
========================  ==========================
Supply                    1.14 to 1.26 V
Temperature               -40 to 125 C
Reference                 50 MHz, CMOS levels
Output load               one sg13g2_buf_16 input and 150 fF
========================  ==========================

Pins
----

========  =========  ================================================================
Pin       Direction  Function
========  =========  ================================================================
vdd, vss  supply     1.2 V analog and logic supply
fref      in         reference clock
rst_n     in         reset, asserted low
reg_*     in, out    register port in the ckr domain (see the register map)
ckout     out        serializer clock, 0.80 or 1.00 GHz
lock      out        lock flag
========  =========  ================================================================

Measured figures
----------------

The rows of the specification, with their runs, are in the README. The block figures below come from the schematic
with estimated wire loads. The osc figures are from the same run of ``make check`` as the README's table. The
others are from ``signoff sim signoff/baftune.toml BENCH --corner C`` runs of the bench named in the last column
(the tdc bench with ``--samples 0``, the nominal sample).

================================================  ==========  ==========  ==========  ====================
Figure                                            tt          ss          ff          Bench
================================================  ==========  ==========  ==========  ====================
Fine step near 1.00 GHz (kHz), worst of -40/125   140.7       119.5       172.8       osc
Band step over fine range, worst                  0.354       0.473       0.338       osc
DCO and buffers power at the 1 GHz band (mW)      1.33        1.22        1.60        osc
TDC tap delay (ps)                                26.9        37.0        19.9        tdc
TDC line span (ns)                                1.72        2.37        1.28        tdc
ckr after fref (ns)                               5.48        6.89        4.33        tdc
TDC power (uW)                                    446         388         531         tdc
Divider delay, ckv to fdiv at 1 GHz (ps)          617         870         448         block_divider
Divider power at 1 GHz (mW)                       0.093       0.083       0.105       block_divider
vc at coarse code 0 / 127 (V)                     0.75/0.10   0.70/0.10   0.80/0.10   block_coarse_dac
Coarse DAC output resistance, worst (ohm)         1472        1758        1227        block_coarse_dac
Coarse DAC power (mW)                             0.60        0.49        0.72        block_coarse_dac
Output buffer duty cycle at 1 GHz (%)             50.2        49.8        49.9        block_out_buffer
Output buffer power (mW)                          0.45        0.39        0.50        block_out_buffer
================================================  ==========  ==========  ==========  ====================

The osc and tdc figures are from ``signoff sim`` runs on the repaired fine law, the osc figures the worst of
the two temperature ends. The analog top holds 1368 devices, counted by the
cycles bench. The TDC holds 878 of them.

Blocks
------

==============  =========================================================
Block           Contents
==============  =========================================================
dco_cell        multiloop delay cell with latch-tail fine tuning
dco_core        three cells, AC-coupled ring-to-CMOS buffers
fine_dac        9-bit binary current DAC over a fixed current, vt diode
coarse_dac      two-level rppd string, 128 levels, monotonic by design
bias            beta multiplier on rppd with start-up
div2            TSPC divide-by-2
div45           TSPC divide-by-4/5
tdc             64-tap line, sense amplifiers, replica, sign flops, ckr
out_buffer      two-inverter CMOS buffer
==============  =========================================================

Plots
-----

``tuning_curves.png`` shows the bands of the extracted dco at every corner and temperature end, and
``lock_tt.png`` the settling run at tt with the extracted fine DAC. Both are drawn by ``scripts/plot_results.py``
from the logs of the ``make check`` run on a fresh clone of commit 198bf36. ``layout.png`` shows the drawn dco
(``scripts/plot_layout.py``).

``phase_noise.png`` gives the free-running DCO's phase noise by source at tt (estimate from the schematic, ISF
and .noise), with the open-loop vt and vc noise. It is drawn by ``scripts/plot_phase_noise.py`` from the run
named on it.

``jitter_transfer.png``, ``ramp_phase.png`` and ``spur.png`` are model figures at tt on tables measured at that
corner: the jitter transfer in every fine-code segment at both temperature ends, the phase error over the
temperature ramps, and the sidebands of the per-edge phase. They are drawn by ``scripts/plot_jitter_transfer.py``,
``scripts/plot_ramp.py`` and ``scripts/plot_spur.py`` from the run named on each, which came before the last
changes of the logic's calibration, so the README's model figures supersede them.
