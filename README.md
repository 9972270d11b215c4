# Baftune

Baftune is an all-digital PLL hard macro for IHP SG13G2, built on sg13_lv devices at 1.2 V. It multiplies a
50 MHz reference by 16 or 20 and clocks a half-rate serializer at 0.80 or 1.00 GHz, with a 1.5 MHz loop
bandwidth, from 1.14 to 1.26 V and -40 to 125 C. Its oscillator is a three-stage multiloop ring. Coarse tuning
moves the gate voltage of the PMOS loads, and fine tuning sets the tail current of a small cross-coupled NMOS
latch in each cell, which gives a low fine gain.

```
 fref ──► tdc ───────── q[63:0], up, dn ──►┌──────────── logic (ckr) ───────────┐
          ▲ fdiv  ▲ ckv (period mode)       │ loop filter, lock detector,         │
          │       │                ckr ────►│ registers                           │
 divider ◄┴───────┤                         └──┬──────────────┬───────────────────┘
 ÷2 ÷2 ÷4/5       │                 coarse[6:0]│      fine[8:0]│
  ▲               │                            ▼               │
  │               │                       coarse_dac           │
  │               │                      (rppd string)         │
  │               │                            │ vc            ▼
  └── ckv ◄───────┴─── dco (drawn): ring of 3 multiloop cells and the fine DAC ◄── ibias ◄── bias
                  └──► out_buffer ──► ckout (serializer input)
```

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 22f4068 (98 minutes on 8 cores,
with two to three threads of other work on the machine beside it), at the corners of the limits file (tt: 1.20 V, 27 C; ss: 1.14 V, 125 C, wcs passives; ff:
1.26 V, -40 C, bcs passives). The oscillator block `dco` (ring and fine DAC) is simulated from its drawn layout,
extracted with capacitance only; every other block is the schematic with estimated wire loads. Model figures come
from the loop model on block tables that the model bench measures at the same corner, and jitter is an estimate
from the ISF and .noise. That run's verdict was SIGNOFF OPEN for the macro, with every failed row on the pending
list and all three planted faults caught, and SIGNOFF PASS for the drawn block.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest band, fine slowest (GHz), -40 / 125 C | at most 0.80 | 0.355 / 0.300 | 0.255 / 0.209 | 0.495 / 0.416 | osc, extracted dco |
| Highest band, fine fastest (GHz), -40 / 125 C | at least 1.00 | 2.043 / 1.414 | 1.623 / 1.171 | 2.516 / 1.658 | osc, extracted dco |
| Least band overlap (%), -40 / 125 C | at least 30 | 182 / 182 | 115 / 128 | 228 / 183 | osc, extracted dco |
| Drawn core's top band (GHz), -40 / 125 C | at least 1.00 | 2.046 / 1.422 | 1.620 / 1.172 | 2.521 / 1.669 | core, extracted dco |
| Static phase error (ps), ss with mismatch | at most 90 | | 53.7 | | tdc, schematic |
| Settling run locks and settles | 1 | 1 (cycle 30) | 1 (cycle 21) | 1 (cycle 21) | settle, behavioural oscillator, extracted fine DAC |
| Ten cycles on transistors: count error / sign | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | cycles, extracted dco |
| Ten cycles: starting error (ps) | within 40 | +30.2 | +29.6 | +30.0 | cycles, extracted dco |
| Power at 1.00 GHz (mW) | at most 30 at tt | 3.95 | 3.73 | 4.26 | cycles, extracted dco |
| Lock time (us), worst of 64 starts a ratio | at most 20 | 18.52 | 19.76 | 17.88 | model |
| Band search and calibration misses | 0 | 0 | 0 | 0 | bands, model |
| Bandwidth after start-up, worst (MHz) | 1.2 to 1.8 | 1.84 | 2.62 | 2.07 | model |
| Peaking (dB) | at most 1.5 | 1.20 | 1.20 | 1.07 | model |
| Ramps (heating, cooling, reversing, turning): lock drops / peak error (ps) | 0 / 200 | 37 / 455 | 88 / 778 | 37 / 518 | model |
| Reference spur (dBc) | at most -35 | -176.5 | -154.7 | -165.4 | model |
| Integrated jitter (ps) | at most 13 | 12.4 | 13.5 | 13.8 | model, estimate |
| Model against the settling run (%) | at most 20 | 87.2 | 65.1 | 25.8 | settle and model |
| Logic bench failures / unknowns after reset | 0 / 0 | 4 / 0 | | | logic |
| Logic routed: violations / gate-level failures | 0 / 0 | 0 / 0 | | | flow, make flow and Icarus |
| Logic setup / hold slack (ns), slow and fast Liberty, 5 % derate | at least 0 | slow +0.321 / +0.256, fast +1.318 / +0.047 | | | flow, routed |

The drawn block is 24010 um2 with 2620 fF of wiring, and its six ring outputs carry 20.65 to 21.27 fF each
(3.0 % apart). Its top band is 0.83 to 0.87 of the schematic's with estimated wire loads.

The oscillator sweeps now start with the bias and DAC nodes held at their operating point for 2 ns, which mended
the model's band tables at ff and with them the calibration, the settling run and the band search there. The
bias core was made of sixteen parallel units, which brought the jitter estimate at tt under its limit. The
bandwidth, the temperature ramps, the jitter at ss and ff, the model's agreement with the settling run and two
logic bench cases are still missed. Every open item, with its reason, is in `signoff/pending`, which CI prints, and
each attempt at a row is in `doc/attempts.rst`. The ten-cycle run at ff ends at +91 ps after starting at +30 ps,
because it starts 0.6 MHz above 1.00 GHz; the lock is held and the code moves the right way, and the cause is open.

Since that run, the bands bench counts a band table that fails its own checks as a miss of every start instead of
stopping, so the planted ladder fault gives 8 misses at tt, ss and ff (`signoff sim` on a patched copy, extracted
dco). The fresh-clone run of `.ci/run` on commit 5fa579d (72 minutes) counted all three faults of the macro as
caught, ended SIGNOFF OPEN for the macro with every failed row in the pending list and SIGNOFF PASS for the drawn
block, and repeated the figures of the table above. The logic goes through the kit's stock OpenROAD flow (`make flow`, and the flow bench in CI). After its paths from
the TDC sample to the codes were shortened in the RTL, with the same value on every edge so that the twin and the
logic bench stand unchanged, a run on four cores (55 minutes, on the RTL of 98e7bfb) routed the logic with no
violation and met setup and hold at the slow and fast Liberty corners with the 5 % derate (worst hold +0.042 ns
at the fast corner, worst setup +0.369 ns at the slow one); the routed netlist passes the reset test and a
start-up to lock at both ratios in Icarus. At 45 % utilisation and a place density of 0.55 the flow's detailed
routing takes half the CPU time (design notes, logic through the stock flow). In the run of the table the routed logic holds 34,114 cells on
369,913 um2 (38.8 % of the core); the flow's power figure is a vectorless estimate and is not one to design from
(pending list). CI starts the flow at once beside signoff's runs, its routing at a lower priority, and prints each
bench's time; the whole run of the table took 98 minutes against the 100 allowed, so the margin is small.

The table above comes from the two-level coarse ladder. The coarse DAC is now one string of 128 equal units at
6 mA, whose steps lie within 0.06 % of their neighbours at tt, ss and ff and whose one-code moves settle in 4.0,
8.5 and 3.7 ns (block_coarse_dac, `signoff sim` at each corner, schematic), and the tracker is the serial
frequency-step tracker. On the two together the model's ramps drop lock 1, 51 and 9 times with peaks of 196, 275
and 272 ps at tt, ss and ff (model bench on the one-string DAC before its string was widened; attempts 8 to 10 in
`doc/attempts.rst`), so the ramp rows stay open. The oscillator, model and bands benches hold vc on a stand-in
for the coarse DAC, an RC ladder fitted to its own operating point and impedance at each code, while the
settling and ten-cycle runs keep its transistors (design notes, stand-in for the coarse DAC in held runs). The crossings of the ranges are recorded in `doc/crossings.rst`, and
the datasheet is `doc/datasheet.rst`.

![Bands of the extracted dco at every corner and temperature end](doc/tuning_curves.png)

![The drawn dco: ring core above the fine DAC array](doc/layout.png)

![Phase noise of the DCO by source at tt, estimate](doc/phase_noise.png)

The tuning curves come from the osc bench on the extracted dco in the run above, drawn by
`scripts/plot_results.py`; the layout plot is drawn by `scripts/plot_layout.py` from build/layout/dco.gds, and
the phase-noise plot by `scripts/plot_phase_noise.py` from the run named on it (schematic with estimated wire loads, estimate).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block; dco.sp is the drawn block's schematic |
| layout/ | The klayout.db script that draws dco |
| rtl/ | The logic in SystemVerilog, one module a file |
| benches/ | Sign-off benches (flow, osc, tdc, settle, cycles, model, bands, logic), the gates bench for hand runs on a Yosys-mapped netlist, and block benches in benches/blocks/ |
| baftune/ | Bench support in Python: running decks and the measurements |
| model/ | The loop model: plant, logic twin, calibration, figures and phase noise |
| tests/ | Tests of the measurements and the logic (tests/logic/ runs cocotb on Icarus) |
| signoff/ | The sign-off configurations (the macro, and the drawn dco alone), the locked limits and the list of open items |
| crossings/ | The configuration of the crossing corners, which `make crossings` runs outside CI |
| flow/ | The stock OpenROAD flow's configuration and constraints for the logic (`make flow`) |
| scripts/ | Plots, the bench-time table and the parallel-device reduction of the extracted dco |
| doc/ | Design notes, the design review, the register map and the datasheet |

## Tools

The project needs these tools on the path: ngspice 45 with its XSPICE code models and the Icarus bridge for
d_cosim, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic and netgen, a Python with the klayout module
(`$PYTHON_EXE`), and `signoff`, the sign-off command of this machine,
which judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The kit is ihp-sg13g2 under
`$PDK_ROOT`. The Python packages are numpy, scipy, numba, control, cocotb, matplotlib and pytest.

## Commands

Run the closed loop at the typical corner (the settling run, then the ten-cycle run on transistors):

    make loop-tt

Draw the oscillator block, extract it and reduce the extraction (build/layout/dco.gds and
build/extracted/dco_reduced.spice):

    make layout

Pass the tests (the measurement and logic tests, then `signoff run` whole on signoff/baftune.toml and
signoff/dco.toml, the open items and each bench's time):

    make check

Run every block bench at the crossings of the supply, temperature and process ranges and at the sign-off corners,
outside CI, recording each figure and each failed run in build/crossings (results in the note "Crossings of the corners"):

    make crossings

Take the logic through the kit's stock OpenROAD flow into build/flow (about 40 minutes on 4 cores; CI runs it on every core
beside signoff, its synthesis, placement and clock tree at normal priority and its routing with `FLOW_ROUTE_NICE=10`, so
that the routing takes mostly the cores that the analog runs leave idle):

    make flow
