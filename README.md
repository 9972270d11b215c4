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

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 849a5ec (103 minutes on 8
cores), at the corners of the limits file (tt: 1.20 V, 27 C; ss: 1.14 V, 125 C, wcs passives; ff: 1.26 V, -40 C,
bcs passives). The oscillator block `dco` (ring and fine DAC) is simulated from its drawn layout, extracted with
capacitance only; every other block is the schematic with estimated wire loads. The oscillator, model and bands
benches hold vc on a stand-in for the coarse DAC, an RC ladder fitted to the DAC's own operating point and
impedance at each code, while the settling and ten-cycle runs keep its transistors. Model figures come from the
loop model on block tables that the model bench measures at the same corner, and jitter is an estimate from the
ISF and .noise. That run's verdict was SIGNOFF OPEN for the macro, with every failed row on the pending list and
all three planted faults caught (the ladder fault at tt, ss and ff), and SIGNOFF PASS for the drawn block.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest band, fine slowest (GHz), -40 / 125 C | at most 0.80 | 0.354 / 0.299 | 0.255 / 0.210 | 0.491 / 0.417 | osc, extracted dco |
| Highest band, fine fastest (GHz), -40 / 125 C | at least 1.00 | 2.042 / 1.414 | 1.625 / 1.171 | 2.513 / 1.658 | osc, extracted dco |
| Least band overlap (%), -40 / 125 C | at least 30 | 210 / 194 | 193 / 188 | 227 / 180 | osc, extracted dco |
| Coarse vc step against its neighbours (%), -40 / 125 C | at most 3 | 0.080 / 0.049 | 0.084 / 0.061 | 0.063 / 0.043 | osc, coarse DAC alone |
| Band step against its neighbours (%), -40 / 125 C | at most 3 | 0.152 / 0.123 | 5.755 / 0.146 | 0.075 / 0.065 | osc, extracted dco |
| Drawn core's top band (GHz), worst | at least 1.00 | | 1.173 | | core, extracted dco |
| Static phase error (ps), ss with mismatch | at most 90 | | 53.7 | | tdc, schematic |
| Settling run locks and settles | 1 | 1 (cycle 36 of 51) | 1 (cycle 20 of 35) | 1 (cycle 24 of 39) | settle, extracted fine DAC |
| Ten cycles on transistors: count error / sign | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | cycles, extracted dco |
| Ten cycles: starting error (ps) | within 40 | +30.2 | +29.6 | +30.2 | cycles, extracted dco |
| Power of the analog blocks at 1.00 GHz (mW) | at most 30 at tt | 10.45 | 9.19 | 11.98 | cycles, extracted dco |
| Power of the logic in track, N = 20 (mW), our own row | at most 4 | 3.125 | | | flow, routed netlist in Icarus, OpenSTA at the typical Liberty |
| Lock time (us), worst of 64 starts a ratio | at most 20 | 18.74 | 19.60 | 18.42 | model |
| Band search and calibration misses | 0 | 0 | 0 | 0 | bands, model |
| Bandwidth after start-up, worst (MHz) | 1.2 to 1.8 | 2.20 | 1.89 | 2.01 | model |
| Peaking (dB) | at most 1.5 | 1.08 | 1.15 | 1.08 | model |
| Ramps: lock drops / peak error (ps) / largest kick (MHz) | 0 / 200 / 1 (plan) | 12 / 276 / 2.09 | 45 / 467 / 3.62 | 9 / 282 / 1.41 | model |
| Reference spur (dBc) | at most -35 | -181.0 | -168.9 | -176.1 | model |
| Integrated jitter (ps) | at most 13 | 11.5 | 13.3 | 12.9 | model, estimate |
| Model against the settling run (%) | at most 20 | 67.4 | 49.4 | 81.3 | settle and model |
| Logic bench failures / unknowns after reset | 0 / 0 | 2 / 0 | | | logic |
| Logic routed: violations / gate-level failures | 0 / 0 | 0 / 0 | | | flow, routed netlist in Icarus |
| Logic setup / hold slack (ns), slow and fast Liberty, 5 % derate | at least 0 | slow +0.269 / +0.244, fast +1.174 / +0.062 | | | flow, routed |
| Logic cells after the flow, our own row | at most 15,000 | 23,386 | | | flow, routed |

The drawn block is 24010 um2 with 2620 fF of wiring, and its six ring outputs carry loads 3 % apart. With the
logic the macro draws 10.45 + 3.13 = 13.6 mW at tt and 1.00 GHz (the ten-cycle run's analog blocks on
transistors and the routed logic's own switching, each from its run above).

The logic's start-up arithmetic, its five reciprocals and the drift tracker share one serial engine, and clock
gates stop the start-up blocks, the reciprocals and the register file where nothing changes. The routed logic holds
23,386 cells on 255,219 um2 (37,312 on 410,671 um2 before), over the 15,000 of its budget, and takes 3.125 mW in
track and 4.633 mW in start-up. Lock time stays met at every corner with 0.40 us to spare at ss. The logic's
timing changed the start-up tables enough that the bandwidth and the ramps, open before, read worse (design
notes, "One serial engine for the logic's arithmetic"). The coarse DAC is one string of 128 equal units at 6 mA;
the band step row is missed at ss and -40 C near code 0, where the ring's band centre barely moves with vc. The
bandwidth, the temperature ramps, the jitter at ss, the model's agreement with the settling run, the band step
near code 0, two logic bench cases and the logic's cell count are still missed. Every open item, with its reason,
is in `signoff/pending`, which CI prints, and each attempt at a row is in `doc/attempts.rst`.

CI starts the logic's flow at once beside signoff's runs, its routing at a lower priority, runs the drawn block's
configuration beside the macro's, and prints the CPU and wall minutes of each bench. The settling run stops five
cycles after the transistor loop's lock has held ten. In the run of the table the flow's routing took 76.8
minutes of wall time beside the analog runs (110.6 CPU minutes), the signoff runs 101 minutes for 523 CPU
minutes of benches, and the whole run 103 minutes against the 60 that we aim at, so CI time is still over its
target (pending list, budget_bench_time). The crossings of the
ranges are recorded in `doc/crossings.rst` (on the two-level ladder), and the datasheet is `doc/datasheet.rst`.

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
