Crossings of the corners
========================

The sign-off corners pair slow transistors with low supply, high temperature and worst-case passives, and fast
transistors with the opposite. A block can fail where the ranges cross instead, for example slow transistors
at -40 C, where threshold voltages are highest, or slow switches against low-resistance passives. We run each
block's shortest bench once at such crossings, outside CI, and compare every figure with the same bench at the
sign-off corners.

Corners
-------

Slow transistors take best-case passives (res, cap and hbt bcs) and fast transistors worst-case ones (wcs), at
both supply ends and both temperature ends. The first two rows are the crossings that must run. The other six
complete the grid.

==============  ===========  ==========  ===========  ========
Name            Transistors  Supply (V)  Temperature  Passives
==============  ===========  ==========  ===========  ========
ss_1p26_m40     ss           1.26        -40 C        bcs
ff_1p14_125     ff           1.14        125 C        wcs
ss_1p14_m40     ss           1.14        -40 C        bcs
ss_1p26_125     ss           1.26        125 C        bcs
ss_1p14_125     ss           1.14        125 C        bcs
ff_1p26_125     ff           1.26        125 C        wcs
ff_1p14_m40     ff           1.14        -40 C        wcs
ff_1p26_m40     ff           1.26        -40 C        wcs
==============  ===========  ==========  ===========  ========

How they are run
----------------

``make crossings`` validates crossings/crossings.toml and runs scripts/crossings.py. The configuration holds the
eight corners, the cells and the block benches of signoff/baftune.toml, and the drawn dco with its layout key and
its reduced extraction (capacitance only), so block_dco and core run on the extracted core. It lies outside
signoff/ because CI runs every configuration there. The script runs, two at a time and each in its own folder,

    signoff sim CONFIG BENCH --corner CORNER --out build/crossings/runs/CORNER/BENCH

for the five block benches (block_dco, block_coarse_dac, block_out_buffer, block_divider, block_tdc) and the
core bench at every crossing, then the same benches at tt, ss and ff from signoff/baftune.toml and
signoff/dco.toml. Each run leaves a record in build/crossings/records with its command, status, time, the
netlist of each of its cells, its figures, the lines of its ngspice logs that mention a failure, an error or a
warning, and everything it printed. build/crossings/figures.tsv and runs.tsv collect them. A run that exits
non-zero or prints no figures is recorded as crashed, the runs not yet started are listed as not run, and the
target exits with an error. The extraction must exist first (``make layout``).

The figures below come from one invocation of ``make crossings`` on commit 361367a (66 runs, all recorded as ran, about 36 minutes on two cores). Every block except dco is the schematic with estimated wire loads. block_dco
and core run on the extracted dco with schematic bias, div2 and out_buffer. The seeds are signoff's fixed
defaults. The sign-off corner figures come from the same invocation, on the same netlists, not from the last CI
run of f1c8031. The core bench at the sign-off corners runs at -40 and 125 C, as its row asks, and its top band
there matches the README's figures from f1c8031 to three decimals.

Crashed runs
~~~~~~~~~~~~

Two earlier invocations stopped on a crash, each recorded and then mended:

- block_dco at ss, 1.14 V, -40 C: the measure b511 found no fifth ckv edge before the end of the run
  (``measure b511 when(WHEN): out of interval``). The ring ran at 0.41 GHz at vc = 0.49 V, so four periods at
  fine code 511 did not fit in the last 10 ns, and the fine code 256 and 0 windows also timed across the next
  code change. The bench now holds each code for 20 ns and bounds every edge to its own code's window. Its
  earlier figures at the sign-off corners do not move, since their edges already fell inside.
- core at tt: the run itself passed, but the core row sweeps -40 and 125 C and prints one line for each, which
  the script did not read, so it recorded the run as crashed. The script now reads each point.

Oscillator core (extracted)
---------------------------

The core bench sets coarse code 127 and fine code 0 and times the ring and ckv between 15 and 25 ns.

===================  ==============  ===========================  ======  ===============
Corner               Top band (GHz)  ckv swing, 15 to 25 ns (V)   vc (V)  Load spread (%)
===================  ==============  ===========================  ======  ===============
ss 1.26 V -40 C bcs  1.9768          0.980                        0.1031  3.0
ff 1.14 V 125 C wcs  1.4932          1.154                        0.0950  3.0
ss 1.14 V -40 C bcs  1.6076          0.735                        0.0936  3.0
ss 1.26 V 125 C bcs  1.3660          1.283                        0.1044  3.0
ss 1.14 V 125 C bcs  1.1620          1.164                        0.0948  3.0
ff 1.26 V 125 C wcs  1.6982          1.271                        0.1047  3.0
ff 1.14 V -40 C wcs  2.1568          1.159                        0.0939  3.0
ff 1.26 V -40 C wcs  2.5231          1.283                        0.1036  3.0
tt (sign-off) -40 C  2.0463          1.200                        0.0986  3.0
tt (sign-off) 125 C  1.4217          1.220                        0.0997  3.0
ss (sign-off) -40 C  1.6200          1.030                        0.0942  3.0
ss (sign-off) 125 C  1.1722          1.165                        0.0951  3.0
ff (sign-off) -40 C  2.5212          1.282                        0.1030  3.0
ff (sign-off) 125 C  1.6686          1.274                        0.1043  3.0
===================  ==============  ===========================  ======  ===============

- core_range_high (at least 1.00 GHz) holds at every crossing, and with it the top end that range_high asks of
  the osc bench. The lowest top band is 1.162 GHz
  at ss, 1.14 V, 125 C, beside 1.172 GHz at the ss sign-off corner.
- ring_load_balance (at most 10 %) holds. The spread is a property of the extraction and is 3 % everywhere.
- At ss, 1.14 V and -40 C, with either set of passives, ckv stops crossing half the supply in the top bands
  once the output chain has settled, some tens of ns after the ring reaches them, so those bands give no clock
  there. The chain's second stage and keeper lose their swing at that rate. The core bench's window ends before
  that happens. The bands that reach 0.80 and 1.00 GHz lie well below the top bands.

DCO block (extracted core)
--------------------------

block_dco ramps both supplies from zero with vc held at 0.49 V behind 2 kohm, fine code 256 until 80 ns, then
0 and 511 for 20 ns each. A second bias and fine DAC start from zero current.

===================  ==========  ======================  ===============  =============  ==============  ==============  ==========
Corner               Start (ns)  vt change 50-70 ns (%)  Zero start (ns)  Zero vt ratio  f at 256 (GHz)  Fine range (%)  Power (mW)
===================  ==========  ======================  ===============  =============  ==============  ==============  ==========
ss 1.26 V -40 C bcs  2.46        0.75                    36.1             1.000          0.7114          7.01            1.638
ff 1.14 V 125 C wcs  2.59        13.67                   38.1             1.022          0.6368          4.41            1.474
ss 1.14 V -40 C bcs  3.10        1.98                    41.2             0.998          0.4117          10.49           0.919
ss 1.26 V 125 C bcs  2.77        10.43                   40.6             1.003          0.5799          4.85            1.731
ss 1.14 V 125 C bcs  3.36        19.20                   46.3             1.000          0.3917          5.90            1.058
ff 1.26 V 125 C wcs  2.24        8.80                    33.8             1.014          0.8528          3.86            2.281
ff 1.14 V -40 C wcs  2.35        0.79                    34.1             0.999          0.7551          6.21            1.327
ff 1.26 V -40 C wcs  1.98        0.27                    29.9             1.000          1.1198          4.54            2.308
tt (sign-off)        2.55        2.65                    36.5             1.000          0.6473          6.25            1.455
ss (sign-off)        3.35        24.13                   48.8             1.000          0.3948          6.02            0.967
ff (sign-off)        1.99        0.23                    27.5             1.000          1.1106          5.32            2.400
===================  ==========  ======================  ===============  =============  ==============  ==============  ==========

- The ring starts at every crossing, 2.0 to 3.4 ns after the supply ramp, and the zero-current bias starts
  within 30 to 46 ns, inside the 0.2 us start budget. The fine law is monotonic (code 0 fastest, 511 slowest)
  at every corner.
- vt_settle_pct, the change of vt between 50 to 55 ns and 65 to 70 ns, is 8.8 to 19.2 % at the
  125 C crossings and 24.1 % at the ss sign-off corner, against 0.09 to 0.55 % when the bench was first run on the single-unit bias core. The sixteen-unit bias core settles slower at
  every corner (2.6 % at tt). A scratch run of the crossing deck (extracted core) at ff, 1.14 V, 125 C for 400 ns with the fine
  code held at 256 put vt within 1 % of its final 0.611 V at about 85 ns, so the start budget still holds.
  A second scratch run at ss, 1.14 V, 125 C for 250 ns put vt within 1 % of its final 0.738 V at 77 ns.
- The fine range at vc = 0.49 V is 3.9 to 10.5 % of the frequency, against a 3 to 6 % design budget. The high
  values are at -40 C on slow transistors, where this vc puts the ring at 0.41 to 0.71 GHz, far below the bands
  that lock. The budget applies near 1.00 GHz, which only the osc bench measures, and the osc bench was not
  run at the crossings.

Coarse DAC (schematic)
----------------------

===================  ========  ==========  =================  =======  =======  =========  ================  =================  =================
Corner               vc 0 (V)  vc 127 (V)  Largest step (mV)  DNL min  DNL max  Monotonic  Rout worst (ohm)  Settle 15/16 (ns)  Settle 63/64 (ns)
===================  ========  ==========  =================  =======  =======  =========  ================  =================  =================
ss 1.26 V -40 C bcs  0.796     0.103       14.00              -0.20    1.57     1          1765              7.48               5.69
ff 1.14 V 125 C wcs  0.703     0.095       5.15               -0.19    0.08     1          1423              8.26               6.67
ss 1.14 V -40 C bcs  0.719     0.094       24.75              -0.47    4.03     1          3102              9.84               5.98
ss 1.26 V 125 C bcs  0.786     0.104       7.68               -0.06    0.43     1          1362              7.15               5.84
ss 1.14 V 125 C bcs  0.710     0.095       9.57               -0.13    0.98     1          1556              7.56               6.05
ff 1.26 V 125 C wcs  0.777     0.105       5.54               -0.31    0.05     1          1375              8.21               6.57
ff 1.14 V -40 C wcs  0.711     0.094       6.15               -0.15    0.27     1          1550              8.05               6.52
ff 1.26 V -40 C wcs  0.786     0.104       5.56               -0.24    0.03     1          1422              7.95               6.42
tt (sign-off)        0.749     0.099       7.16               -0.08    0.40     1          1472              7.56               6.14
ss (sign-off)        0.702     0.095       8.34               -0.10    0.75     1          1758              8.70               7.03
ff (sign-off)        0.797     0.103       5.66               -0.14    0.04     1          1227              6.72               5.45
===================  ========  ==========  =================  =======  =======  =========  ================  =================  =================

- The DAC is monotonic at every crossing.
- At ss, 1.14 V, -40 C with best-case passives the largest step is 24.7 mV, 5.0 times the mean step (DNL +4.03
  LSB), and the worst output resistance is 3.10 kohm, over the 2 kohm design budget. At ss, 1.26 V, -40 C the
  step is 14.0 mV (DNL +1.57) and at ss, 1.14 V, 125 C 9.6 mV (DNL +0.98). At the sign-off corners the worst DNL
  is +0.75 LSB (ss). The large steps are at segment boundaries in the
  transmission-gate segments (codes 23 to 24 at vc = 0.62 V: 24.7 mV, 31 to 32: 18.1 mV, 15 to 16: 17.8 mV), and
  the worst output resistance is at codes 20 to 28 (vc 0.58 to 0.63 V), from a scratch DC sweep of the crossing
  deck. Near 0.6 V both devices of a gate lose drive to body effect, and at -40 C on slow transistors with
  1.14 V the switches that stand in for the eighth unit of the fine string become several units long. The
  passives are not the cause: ``signoff sim signoff/baftune.toml block_coarse_dac --corner ss --at temp=-40``
  (worst-case passives) gave DNL +3.54 LSB, a 22.0 mV step and 3.39 kohm. The block bench had simply never run
  at ss and -40 C, although the osc and model benches use the ladder there.
- Settling across a segment boundary takes 5.7 to 9.8 ns against the 5 ns budget, as at the sign-off corners,
  and is already on the pending list (budget_coarse_settle).
- The kit's rppd model prints debug warnings (V(i1,c) and V(i2,c) above vmax) at tt as well as at the
  crossings, so they are not a crossing effect.

Divider (schematic)
-------------------

===================  ===========  =============  =========  =============  ==========  ==========  ==========
Corner               Ratio 1 GHz  Ratio 0.8 GHz  Ratio top  Ratio 0.5 GHz  Spread top  Delay (ps)  Power (mW)
===================  ===========  =============  =========  =============  ==========  ==========  ==========
ss 1.26 V -40 C bcs  20           16             20         16             0.00012     651         0.101
ff 1.14 V 125 C wcs  20           16             20         16             0.00006     567         0.088
ss 1.14 V -40 C bcs  20           16             20         16             0.00013     837         0.083
ss 1.26 V 125 C bcs  20           16             20         16             0.00012     713         0.102
ss 1.14 V 125 C bcs  20           16             20         16             0.00013     870         0.083
ff 1.26 V 125 C wcs  20           16             20         16             0.00008     482         0.108
ff 1.14 V -40 C wcs  20           16             20         16             0.00006     551         0.086
ff 1.26 V -40 C wcs  20           16             20         16             0.00008     448         0.105
tt (sign-off)        20           16             20         16             0.00011     617         0.093
ss (sign-off)        20           16             20         16             0.00013     870         0.083
ff (sign-off)        20           16             20         16             0.00008     448         0.105
===================  ===========  =============  =========  =============  ==========  ==========  ==========

- divide_ratio_20 and divide_ratio_16 (19.99 to 20.01, 15.99 to 16.01) hold at every crossing, as do the ratios
  at the top frequency (2.0 GHz at 1.26 V, 1.6 GHz at 1.14 V) and at 0.5 GHz. The bench picks its top frequency
  from the supply, so at ss, 1.26 V, -40 C the divider ran at 2.0 GHz, above the 1.98 GHz top band of that
  corner, and still counted exactly.

TDC (schematic)
---------------

block_tdc puts fdiv 300 ps early, on time and 300 ps late against fref and reads the code and the sign flops.

===================  ============  ======  ============  ========  ========  ========  =======  ==========
Corner               Code -300 ps  Code 0  Code +300 ps  Tap (ps)  ckr (ns)  dn early  up late  Power (uW)
===================  ============  ======  ============  ========  ========  ========  =======  ==========
ss 1.26 V -40 C bcs  44            34      22            27.3      4.84      1         1        411
ff 1.14 V 125 C wcs  47            34      21            23.1      6.31      1         1        530
ss 1.14 V -40 C bcs  42            33      24            33.3      5.43      1         1        316
ss 1.26 V 125 C bcs  44            34      23            28.6      4.86      1         1        499
ss 1.14 V 125 C bcs  42            33      25            35.3      5.23      1         1        386
ff 1.26 V 125 C wcs  49            34      19            20.0      6.09      1         1        683
ff 1.14 V -40 C wcs  47            34      20            22.2      6.25      1         1        403
ff 1.26 V -40 C wcs  50            34      18            18.8      5.96      1         1        523
tt (sign-off)        46            33      22            25.0      5.48      1         1        440
ss (sign-off)        42            33      25            35.3      6.93      1         1        386
ff (sign-off)        50            34      18            18.8      4.33      1         1        522
===================  ============  ======  ============  ========  ========  ========  =======  ==========

- The codes stay inside the line at every crossing, and the sign flops take the right side (dn early, up late).
- The tap runs from 18.8 to 35.3 ps, inside the 15 to 40 ps design range, and the line spans at least 1.20 ns,
  above 0.75 of the 1.25 ns period at 0.80 GHz.
- The zero reads code 33 or 34, one or two taps late, as at the sign-off corners. static_phase is the tdc
  bench's figure with the divider and mismatch at ss, and this bench only shows that the nominal offset does not
  move at the crossings.
- ckr follows fref by 4.8 to 6.3 ns, above the 3 ns minimum.

Output buffer (schematic)
-------------------------

===================  ========  ==========  ==========
Corner               Duty (%)  Delay (ps)  Power (mW)
===================  ========  ==========  ==========
ss 1.26 V -40 C bcs  50.14     155         0.482
ff 1.14 V 125 C wcs  49.57     138         0.424
ss 1.14 V -40 C bcs  50.00     193         0.393
ss 1.26 V 125 C bcs  49.91     172         0.486
ss 1.14 V 125 C bcs  49.78     204         0.394
ff 1.26 V 125 C wcs  49.66     120         0.528
ff 1.14 V -40 C wcs  49.83     132         0.409
ff 1.26 V -40 C wcs  49.92     110         0.504
tt (sign-off)        50.16     148         0.445
ss (sign-off)        49.78     204         0.394
ff (sign-off)        49.92     110         0.504
===================  ========  ==========  ==========

- Driven by a 50 % clock, the buffer's output duty cycle stays within 49.6 and 50.2 % and the power under
  0.53 mW, inside the 45 to 55 % and 2 mW design budgets.

Not run
-------

- The osc, tdc, bands, settle, cycles and model benches were not run at the crossings. range_low, band_overlap,
  band_lock and the ramp rows therefore have no crossing figures, and the coarse DAC's larger step at ss, -40 C
  has not been seen through the oscillator.
- Mismatch samples were not drawn at the crossings.
