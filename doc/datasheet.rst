Baftune datasheet
=================

Baftune is an all-digital PLL hard macro for IHP SG13G2, built on sg13_lv devices at 1.2 V. It multiplies a
50 MHz reference by 20 or 16 and clocks the half-rate serializer of a 1.6 to 2.0 Gb/s storage link at 1.00 or
0.80 GHz, with a loop bandwidth of 1.5 MHz.

The oscillator is a three-stage differential multiloop ring after Liu et al., "A Low-Noise Multi-GHz CMOS
Multiloop Ring Oscillator With Coarse and Fine Frequency Tuning" (Section II). Each cell has an NMOS primary pair
driven by the stage before it and a PMOS secondary pair driven from two stages back, which starts the rising edge
early. The PMOS loads are shunted by triode PMOS so that the ring keeps running at both ends of its range. Coarse
tuning moves the gate voltage of the loads (vc) over 128 bands from a 7-bit rppd string. Fine tuning sets the tail
current of a small cross-coupled NMOS latch in each cell from a 9-bit current DAC. The latch trims the cell's
delay only a little, so a fine code moves the frequency by about 0.01 % (105 kHz at 1.00 GHz at tt) and a band
step takes a quarter to a half of the fine range (Section III-A of the same paper treats both tuning paths). This
low fine gain is the technique that sets the design apart. It keeps the frequency step of one code, and with it
the fine DAC's quantisation noise, small.

::

     fref ──► tdc ───────── q[63:0], up, dn ──►┌──────────── logic (ckr) ───────────┐
              ▲ fdiv  ▲ ckv (period mode)       │ sequencer, band search, gain cal,   │
              │       │                ckr ────►│ PI filter, drift tracker, lock,     │
              │       │                         │ registers          counter (ck4) ◄──┼── ck4
     divider ◄┴───────┤                         └──┬──────────────┬───────────────────┘
     ÷2 ÷2 ÷4/5       │                 coarse[6:0]│      fine[8:0]│
      ▲               │                            ▼               │
      │               │                       coarse_dac           │
      │               │                            │ vc            ▼
      └── ckv ◄───────┴─── dco (drawn): ring of 3 multiloop cells and the fine DAC ◄── ibias ◄── bias
                      └──► out_buffer ──► ckout (serializer input)

The ring and its fine DAC form the one drawn block, dco. A TSPC divider (two divide-by-2 stages and a
divide-by-4/5 stage) brings ckv down to the reference rate, and a 64-tap delay-line TDC of inverters and
sense-amplifier flops measures the time from the divided clock to the reference. The logic runs on ckr, the
reference delayed in the TDC, and a sample taken at one reference edge moves the DAC codes on the next ckr edge.
Its proportional and integral filter scales the tap error by the measured fine gain of the code's segment, so
the loop keeps its bandwidth across corners and codes. Over temperature a drift tracker hands the fine integral
over to a coarse step with a matching fine offset, which keeps the fine code in its window.

Operating conditions
--------------------

==========================  ==========================================================================
Quantity                    Range
==========================  ==========================================================================
Supply (vdd)                1.14 to 1.26 V, one supply for the analog blocks and the logic
Temperature                 -40 to 125 C
Reference (fref)            50 MHz, CMOS levels, from a standard-cell buffer (the benches use
                            sg13g2_buf_4 behind 500 ohm)
Output                      1.00 GHz (N = 20) or 0.80 GHz (N = 16)
Output load                 one sg13g2_buf_16 input and 150 fF
Corners of the figures      tt (1.20 V, 27 C), ss (1.14 V, 125 C, wcs passives), ff (1.26 V, -40 C,
                            bcs passives), each oscillator row also at -40 and 125 C
==========================  ==========================================================================

Every figure below takes the reference as noiseless. The jitter transfer under Plots shows how the SoC's own
reference noise reaches the output.

Pins
----

===============  ======  =========  ==================================================================
Pin              Width   Direction  Function
===============  ======  =========  ==================================================================
vdd, vss         1       supply     1.2 V supply and ground
fref             1       in         Reference clock, 50 MHz
rst_n            1       in         Reset of the logic, asserted low
reg_we           1       in         Register write strobe
reg_addr         5       in         Register address
reg_wdata        16      in         Register write data
reg_rdata        16      out        Register read data, combinational from reg_addr
ckout            1       out        Serializer clock, 1.00 or 0.80 GHz. ckout carries the duty cycle
                                    of the oscillator's output chain, which the output buffer does not
                                    correct, so it is not 50 %.
lock             1       out        Lock flag
===============  ======  =========  ==================================================================

The register port is sampled on ckr, which follows fref by 4.3 to 7.0 ns over the corners, so a host must meet
setup and hold to ckr.

Registers
---------

The logic holds 16-bit registers at addresses 0 to 14 and 16 to 23. The full map, with every field, reset value and state, is in *Logic and
registers*. In short:

=========  ==================================================================================
Address    Contents
=========  ==================================================================================
0          ctrl: run, ratio20, preset_start, tracker, track_start (reset 0x000A)
1, 2       coarse and fine codes of a preset start
3 to 9     calibration results: taps per period, four segment fine gains, band steps up and down
10 to 13   track and acquire gains (mantissa and shift)
14         lock and loss thresholds, 10/256 and 38/256 of a period after reset
16 to 23   status, failure flags, codes, phase error, integral, TDC count, band count (read only)
=========  ==================================================================================

Registers 3 to 9 are written by the calibrations, so reading them gives the values in use.

Start-up
--------

After rst_n is released every output of the logic is defined and the loop is idle, with ratio20 and tracker set.
The host writes ctrl with run set (and ratio20 cleared for N = 16). The sequencer then runs the steps below on
its own and sets lock when the phase error has stayed within 10/256 of a period for 16 cycles. It drops lock
when the error exceeds 38/256 of a period for 4 cycles, when the TDC saturates for 2 cycles, or when the fine
code sits at a rail with no band left, and then acquires again.

The budget of each step is the one that the design was planned to. The model's figures are the longest time
spent in each step over 64 seeded starts at each ratio, each start at its own temperature, phase and band-table
offset, and a step entered more than once (acquire relocks the loop between the calibrations) counts in full.
The longest steps do not all come from the same start, so they do not add up to the lock time.

===========  ===============================================================  ======  =====  =====  =====
Step         What it does                                                     Budget  tt     ss     ff
                                                                              (us)    (us)   (us)   (us)
===========  ===============================================================  ======  =====  =====  =====
start        Codes at coarse 64 and fine 256 while bias and DCO settle        0.2     0.20   0.20   0.20
band         Binary search over the 7 coarse bits, counting ck4 over 32       5.0     5.94   5.94   5.94
             cycles each
period       Taps per oscillator period in period mode, at a detuned fine     1.5     0.56   0.40   1.00
             code
acquire      Loop closed at twice the tracking bandwidth, and the relocks     1.5     3.06   2.72   3.52
             after the calibrations
gain         Fine gain of the lock segment, loop open during the code jumps   1.6     6.84   6.92   5.40
step         Band step each way, loop open during the coarse hops             1.0     3.58   4.10   3.66
survey       Band move to measure a second segment's fine gain, and back      none    0.04   0.04   0.04
track        Track gains until lock is set (budgets of track 1.5 and lock     1.8     0.38   1.02   0.22
             0.3)
Total        Run write to lock, worst start                                   12.6    18.52  19.76  17.88
===========  ===============================================================  ======  =====  =====  =====

The model's step times come from the lock-time part of the model bench (``model.run.lock_figures``, which prints
each step's worst cycles as well) on the band tables of the model bench run of f081c21 at each corner, extracted
dco. The whole model bench at ss on commit bc05ffa gave the same ss figures. The band search (up to nine windows
of 33 cycles), the fine-gain calibration, the step calibration and the acquire relocks run well over their
budgets, and the planned total of 12.6 us is exceeded. The lock time is still met at every corner, with 0.24 us
to spare at ss.

A failed step sets a sticky flag in register 17 and parks the loop (fine code 256, coarse held, loop open) until
run is cleared. A start with preset_start set skips the search and the calibrations and runs from the preset
codes and the calibration registers as written.

Electrical characteristics
--------------------------

The table holds every row of the specification and every row of our own. Figures come from one run of the whole
CI on a fresh clone of commit 849a5ec. The oscillator block dco is simulated from its drawn layout, extracted with
capacitance only, and every other block is the schematic with estimated wire loads. Model rows come from the
loop model on block tables that the model bench measures at the same corner. Jitter is an estimate from the
impulse sensitivity function and .noise (Section III-B of Liu et al.), because ngspice has no periodic noise
analysis. The worst corner is the one nearest its limit, and the margin is the distance from the figure there to
the limit, negative where the row is missed. Every missed row stands in the pending list of the sign-off
configuration (``signoff/pending``), and each attempt at it is recorded in *Attempts on rows not met*.

.. list-table::
   :header-rows: 1
   :widths: 22 16 12 14 12 24

   * - Row
     - Limit
     - Worst corner
     - Figure there
     - Margin
     - Run
   * - Lowest frequency, lowest band, fine slowest (range_low)
     - at most 0.80 GHz
     - ff, -40 C
     - 0.491 GHz
     - 0.309 GHz
     - osc, extracted dco
   * - Highest frequency, highest band, fine fastest (range_high)
     - at least 1.00 GHz
     - ss, 125 C
     - 1.171 GHz
     - 0.171 GHz
     - osc, extracted dco
   * - Least overlap of adjacent bands (band_overlap)
     - at least 30 %
     - ff, 125 C
     - 180 %
     - 150 %
     - osc, extracted dco
   * - Coarse vc step against its neighbours (coarse_vc_step)
     - at most 3 %
     - ss, -40 C
     - 0.084 %
     - 2.916 %
     - osc, coarse DAC alone
   * - Band step against its neighbours (coarse_band_step)
     - at most 3 %
     - ss, -40 C
     - 5.755 %
     - -2.755 %, missed
     - osc, extracted dco
   * - Drawn core's top frequency, alone (core_range_high)
     - at least 1.00 GHz
     - ss, 125 C
     - 1.173 GHz
     - 0.173 GHz
     - core, extracted dco
   * - Spread of the six ring outputs' capacitance (ring_load_balance)
     - at most 10 %
     - one extraction
     - 3.0 %
     - 7.0 %
     - core, extracted dco
   * - Static phase error, untrimmed, with mismatch (static_phase)
     - at most 90 ps at ss
     - ss
     - 53.7 ps
     - 36.3 ps
     - tdc, schematic, 10 mismatch samples
   * - Where the TDC's sign flops change sides (tdc_sign_change)
     - within 16 taps of code 32
     - worst run
     - 2.26 taps
     - 13.7 taps
     - tdc, schematic
   * - Taps per period from period mode (tdc_period)
     - within 2 %
     - worst run
     - 1.74 %
     - 0.26 %
     - tdc, schematic
   * - Division ratio with sel5 set (divide_ratio_20)
     - 19.99 to 20.01
     - every corner
     - 20.000
     - 0.01
     - block_divider, schematic
   * - Division ratio with sel5 clear (divide_ratio_16)
     - 15.99 to 16.01
     - ss
     - 16.0001
     - 0.0099
     - block_divider, schematic
   * - Settling run locks and settles, at tt and at every corner (lock_tt_settle, lock_settle)
     - 1
     - tt, the latest lock
     - 1, lock at cycle 36 of 51
     - 
     - settle: behavioural oscillator and dividers, other blocks transistors, extracted fine DAC
   * - Ten cycles on transistors, count error and correction sign (lock_tt_count, lock_count, lock_tt_sign, lock_sign)
     - 0 and 1
     - every corner
     - 0 and 1
     - 
     - cycles, transistors, extracted dco
   * - Ten cycles, error at the first reference edge (cycles_start)
     - within 40 ps
     - tt
     - +30.2 ps
     - 9.8 ps
     - cycles, as above
   * - Ten cycles, lock held throughout (cycles_held_lock)
     - 1
     - every corner
     - 1
     - 
     - cycles, as above
   * - Power of the analog blocks at 1.00 GHz (power)
     - at most 30 mW at tt
     - tt
     - 10.45 mW
     - 19.55 mW
     - cycles, as above
   * - Power of the logic in the track gear, N = 20 (logic_power)
     - at most 4 mW
     - one run
     - 3.125 mW
     - 0.875 mW
     - flow, routed netlist in Icarus, OpenSTA at the typical Liberty
   * - Reset to lock, both ratios, 64 seeded starts a ratio (lock_time)
     - at most 20 us
     - ss
     - 19.60 us
     - 0.40 us
     - model
   * - Band search and calibration misses (band_lock)
     - 0
     - every corner
     - 0
     - 
     - bands, model
   * - Bandwidth after start-up, worst (bandwidth)
     - 1.2 to 1.8 MHz
     - tt
     - 2.20 MHz
     - -0.40 MHz, missed
     - model
   * - Jitter-transfer peaking (peaking)
     - at most 1.5 dB
     - ss
     - 1.15 dB
     - 0.35 dB
     - model
   * - Lock drops over the temperature ramps (ramp_lock)
     - 0
     - ss
     - 45
     - missed
     - model, noiseless
   * - Peak phase error over the temperature ramps (ramp_phase)
     - at most 200 ps
     - ss
     - 467 ps
     - -267 ps, missed
     - model, noiseless
   * - Reference spur (spur)
     - at most -35 dBc
     - ss
     - -168.9 dBc
     - 133.9 dB
     - model
   * - Integrated jitter, 10 kHz to 25 MHz (jitter)
     - at most 13 ps
     - ss
     - 13.3 ps
     - -0.3 ps, missed
     - model, estimate
   * - Integrated jitter, stretch (jitter_stretch)
     - at most 10 ps, gates nothing
     - ss
     - 13.3 ps
     - -3.3 ps, missed
     - model, estimate
   * - Model against the settling run (model_agreement)
     - at most 20 %
     - ff
     - 81.3 %
     - -61.3 %, missed
     - settle and model
   * - Logic bench failures (logic_bench)
     - 0
     - one run
     - 2
     - missed
     - logic, cocotb on Icarus
   * - Logic unit tests (logic_units)
     - 0
     - one run
     - 0
     - 
     - logic, cocotb on Icarus
   * - Outputs unknown after reset (logic_reset)
     - 0
     - one run
     - 0
     - 
     - logic, Icarus
   * - Gate-level cases on the routed netlist (gate_sim)
     - 0
     - one run
     - 0
     - 
     - flow, routed netlist in Icarus
   * - Routing and antenna violations (flow_route)
     - 0
     - one run
     - 0
     - 
     - flow, routed
   * - Setup slack, slow Liberty, 5 % derate (flow_setup_slow)
     - at least 0 ns
     - one run
     - +0.269 ns
     - 0.269 ns
     - flow, routed, slow Liberty alone
   * - Hold slack, slow Liberty, 5 % derate (flow_hold_slow)
     - at least 0 ns
     - one run
     - +0.244 ns
     - 0.244 ns
     - flow, routed, slow Liberty alone
   * - Setup slack, fast Liberty, 5 % derate (flow_setup_fast)
     - at least 0 ns
     - one run
     - +1.174 ns
     - 1.174 ns
     - flow, routed, fast Liberty alone
   * - Hold slack, fast Liberty, 5 % derate (flow_hold_fast)
     - at least 0 ns
     - one run
     - +0.062 ns
     - 0.062 ns
     - flow, routed, fast Liberty alone
   * - Standard cells of the routed logic (logic_cells)
     - at most 15,000
     - one run
     - 23,386
     - -8,386, missed
     - flow, routed

The flow rows come from the logic's run through the kit's stock OpenROAD flow in the same CI run: 23,386 cells
in 255,219 um2, 45.8 % of the core, each Liberty corner timed alone on the routed design with its extracted
parasitics. The routed netlist passes the reset test and a start-up to lock at both ratios in Icarus with the
kit's cell models. The logic's power comes from the same netlist's own switching over one start-up at N = 20 and
2,000 cycles of track, read by OpenSTA at the typical Liberty with the routed parasitics: 3.125 mW in track and
4.633 mW in start-up. With the analog blocks' 10.45 mW the macro draws 13.6 mW at tt and 1.00 GHz.

Block figures
-------------

These figures describe the blocks and bind nothing. They come from the schematic with estimated wire loads, in
runs made before the oscillator was drawn, and are kept until the benches print them again.

=============================================================  ==========  ==========  ==========  ====================
Figure                                                         tt          ss          ff          Bench
=============================================================  ==========  ==========  ==========  ====================
Fine step near 1.00 GHz (kHz), worst of -40/125                140.7       119.5       172.8       osc
Band step over fine range, worst                               0.354       0.473       0.338       osc
DCO and buffers power at the 1 GHz band (mW)                   1.33        1.22        1.60        osc
TDC tap delay (ps)                                             26.9        37.0        19.9        tdc
TDC line span (ns)                                             1.72        2.37        1.28        tdc
ckr after fref (ns)                                            5.48        6.89        4.33        tdc
TDC power (uW)                                                 446         388         531         tdc
Divider delay, ckv to fdiv at 1 GHz (ps)                       617         870         448         block_divider
Divider power at 1 GHz (mW)                                    0.093       0.083       0.105       block_divider
vc at coarse code 0 / 127 (V)                                  0.75/0.10   0.70/0.10   0.80/0.10   block_coarse_dac
Coarse DAC output resistance, worst (ohm)                      645         932         411         block_coarse_dac
Coarse DAC power (mW)                                          7.11        5.95        8.45        block_coarse_dac
Coarse step against its neighbours, worst (%)                  0.048       0.060       0.041       block_coarse_dac
Coarse one-code settling to 1 %, worst (ns)                    4.01        8.45        3.68        block_coarse_dac
Output buffer duty cycle at 1 GHz, driven by a 50 % clock (%)  50.2        49.8        49.9        block_out_buffer
Output buffer power (mW)                                       0.45        0.39        0.50        block_out_buffer
=============================================================  ==========  ==========  ==========  ====================

The osc and tdc figures come from ``signoff sim signoff/baftune.toml osc`` and ``tdc`` runs at each corner after
the fine law was repaired (the tdc bench with ``--samples 0``, the nominal sample), the osc figures being the
worst of the two temperature ends. The block_* figures come from the first sign-off run of the schematic, except the coarse DAC's, which come from
``signoff sim signoff/baftune.toml block_coarse_dac`` at each corner on the one-string DAC at 6 mA. Since
then the oscillator has been drawn and the bias core made of sixteen units, so the osc figures no longer hold
for the macro. On the extracted dco the ten-cycle run at tt on commit 89449b7 gives a fine step of 105.1 kHz at
1.00 GHz and a band step of 125 codes. The area of dco is 24010 um2, from LVS, with 2620 fF of wiring.

The analog top held 1379 kit devices in the same run, of which the TDC held 878. The one-string coarse DAC adds
258 (541 against 283), for about 1637.

Power by block
--------------

The ten-cycle run at tt of the CI run of 849a5ec (every analog block as transistors, dco extracted, 1.00 GHz in
lock) draws each block's supply through its own 0 V source, and the logic's figure is its routed netlist's own
switching in the track gear from the flow bench of the same run.

==========================  ==========
Block                       Power (mW)
==========================  ==========
coarse_dac                  7.099
dco (ring and fine DAC)     2.041
bias                        0.461
tdc                         0.440
out_buffer                  0.331
divider                     0.079
Analog blocks               10.451
Logic, track gear           3.125
Macro                       13.58
==========================  ==========

==============  =========================================================
Block           Contents
==============  =========================================================
dco             drawn block: three multiloop cells with latch-tail fine tuning, AC-coupled
                ring-to-CMOS buffers, and the 9-bit fine current DAC with its vt diode
coarse_dac      one rppd string of 128 levels, monotonic by design
bias            beta multiplier on rppd, sixteen parallel core units, with start-up
div2            TSPC divide-by-2
div45           TSPC divide-by-4/5
tdc             64-tap line, sense amplifiers, replica, sign flops, ckr
out_buffer      two-inverter CMOS buffer
==============  =========================================================

Plots
-----

Every plot names its run on the figure.

.. figure:: tuning_curves.png

   Bands of the extracted dco at every corner and both temperature ends, fine code 0 (solid) and 511 (dashed).
   Osc bench logs of the fresh-clone run of f1c8031, drawn by ``scripts/plot_results.py``.

.. figure:: lock_tt.png

   Settling run at tt from a 150 ps phase step, against the model's step response from the same presets, and the
   fine code. The grey line marks the first cycle with lock set (cycle 30). The run has a behavioural oscillator
   and dividers, every other block as transistors and the extracted fine DAC. Settle bench at tt on commit
   3440717 (26 minutes), drawn by ``scripts/plot_results.py --settle``. The model settles about 40 ps away from
   the run, which is the 87 % disagreement of the model_agreement row.

.. figure:: phase_noise.png

   Phase noise of the free-running DCO at N = 20 by source group, estimate from the impulse sensitivity function
   and .noise on the extracted dco, with the open-loop noise of vt and vc through their tuning gains. Model bench
   at tt on commit 89449b7, drawn by ``scripts/plot_phase_noise.py``.

.. figure:: jitter_transfer.png

   Top: jitter transfer from the reference at the narrowest and widest operating point of each ratio over the
   fine-code segments and both temperature ends (model). Bottom: an example profile of a 50 MHz reference, which
   is not a measurement, and what of it reaches the output through the widest loop of each ratio. With that
   profile the reference adds 0.27 to 0.28 ps rms from 10 kHz to 25 MHz. The SoC's own profile can be passed to
   ``scripts/plot_jitter_transfer.py`` with ``--reference``. Model bench at tt on commit 89449b7.

.. figure:: ramp_phase.png

   Phase error over the temperature ramps at both ratios, model, noiseless. Left, the ramps from -40 to 125 C in
   10 ms (heating, cooling and reversing). Right, a ramp at the same rate that turns at -10, 40 and 100 C after
   heating and at -40, 0 and 60 C after cooling, against time, with its temperature dashed. The spikes are the
   handovers. Each leaves the fine DAC's lag against the coarse DAC's as a step of about 100 ps, and a kick of
   about -1 MHz that the segment gains held from the start leave (51 lock drops and 274.8 ps at ss, missed rows).
   Model bench at ss on commit b2d3c2a (one-string coarse DAC, serial frequency-step tracker, extracted dco),
   drawn by ``scripts/plot_ramp.py``.

.. figure:: spur.png

   Sidebands of the locked loop's edge phase at both ratios and temperature ends, model, noiseless, with the
   -35 dBc limit. Model bench at tt on commit 89449b7, drawn by ``scripts/plot_spur.py``.

.. figure:: power.png

   Power by block at tt and 1.00 GHz: the analog blocks from the ten-cycle run on transistors (extracted dco) and
   the logic from the flow bench, both of the CI run of 849a5ec, drawn by ``scripts/plot_power.py``.

.. figure:: layout.png

   The drawn dco, ring core above the fine DAC array, rendered from build/layout/dco.gds by
   ``scripts/plot_layout.py``. The layout script has not changed since the plot was drawn.

Open items
----------

These rows are missed, and each stands in ``signoff/pending`` with its best figure and reason:

- bandwidth after start-up, and the loop's gain after the temperature ramps, which nothing measures in lock
- lock drops and peak phase error over the temperature ramps, from handovers whose band step drifts with the
  segment gains that keep their start-up values
- integrated jitter at ss (estimate), and the stretch goal at every corner
- the model's agreement with the settling run
- the band step against its neighbours at ss and -40 C near coarse code 0, where the ring barely tunes
- two cases of the logic bench (a band step of 0.71 of the fine range)

The divider ratio and TDC rows were met in the fresh-clone run of f1c8031, but their figures were not kept, so
the table gives no figure for them.
