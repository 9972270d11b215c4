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
  │               │                      (rppd ladder)         │
  │               │                            │ vc            ▼
  └── ckv ◄───────┴─── dco (drawn): ring of 3 multiloop cells and the fine DAC ◄── ibias ◄── bias
                  └──► out_buffer ──► ckout (serializer input)
```

## Results

Every figure below comes from one run of `make check` on a fresh clone of commit 198bf36 (signoff runs of 54
minutes on 8 cores), at the corners of the limits file (tt: 1.20 V, 27 C; ss: 1.14 V, 125 C, wcs passives; ff:
1.26 V, -40 C, bcs passives). The oscillator block `dco` (ring and fine DAC) is simulated from its drawn layout,
extracted with capacitance only; every other block is the schematic with estimated wire loads. Model figures come
from the loop model on block tables that the model bench measures at the same corner, and jitter is an estimate
from the ISF and .noise. That run's verdict was SIGNOFF FAIL for the macro and SIGNOFF PASS for the drawn block.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest band, fine slowest (GHz), -40 / 125 C | at most 0.80 | 0.355 / 0.300 | 0.255 / 0.209 | 0.495 / 0.416 | osc, extracted dco |
| Highest band, fine fastest (GHz), -40 / 125 C | at least 1.00 | 2.043 / 1.414 | 1.623 / 1.170 | 2.516 / 1.657 | osc, extracted dco |
| Least band overlap (%), -40 / 125 C | at least 30 | 182 / 182 | 115 / 128 | 228 / 183 | osc, extracted dco |
| Drawn core's top band (GHz), -40 / 125 C | at least 1.00 | 2.046 / 1.421 | 1.620 / 1.172 | 2.521 / 1.668 | core, extracted dco |
| Static phase error (ps), ss with mismatch | at most 90 | | 53.7 | | tdc, schematic |
| Settling run locks and settles | 1 | 1 (cycle 28) | 0 | stopped | settle, behavioural oscillator, extracted fine DAC |
| Ten cycles on transistors: count error / sign | 0 / 1 | 0 / 1 | 0 / 0 | stopped | cycles, extracted dco |
| Ten cycles: starting error (ps) | within 40 | +30.2 | +29.7 | stopped | cycles, extracted dco |
| Power at 1.00 GHz (mW) | at most 30 at tt | 3.52 | 3.25 | | cycles, extracted dco |
| Lock time (us) | at most 20 | 18.36 | 19.08 | 40 (2 of 16 park) | model |
| Bandwidth, worst (MHz) | 1.2 to 1.8 | 2.05 | 2.57 | none | model |
| Peaking (dB) | at most 1.5 | 1.26 | 1.34 | none | model |
| Ramp: lock drops / peak error (ps) | 0 / 200 | 26 / 533 | 50 / 1150 | none | model |
| Reference spur (dBc) | at most -35 | -173.7 | -168.1 | none | model |
| Integrated jitter (ps) | at most 13 | 16.4 | 15.5 | none | model, estimate |
| Model against the settling run (%) | at most 20 | 84.0 | 100.4 | none | settle and model |
| Logic bench failures / unknowns after reset | 0 / 0 | 3 / 0 | | | logic |

The drawn block is 24010 um2 with 2620 fF of wiring, and its six ring outputs carry 20.65 to 21.27 fF each
(3.0 % apart). Its top band is 0.83 to 0.87 of the schematic's with estimated wire loads.

At ff the ten-cycle and settling runs stopped in their coarse sweep, because the deck with the extracted block has
no operating point there. The sweeps were changed after the run (design notes) and the closed-loop benches at ss
and ff were rerun alone with `signoff sim`, not yet in a whole run: the ten-cycle run at ff gave count 0, sign 1,
+30.0 ps at the start and held lock (3.85 mW), at ss count 0 and sign 0 (+29.6 ps); the settling run locked at ss
(cycle 21, -16.3 ps) and not at ff, where it rests one tap from the TDC's zero. At ff the model's N = 16 calibration parks two of eight starts on the step flag, because the extracted
block's bands near 0.8 GHz step by up to 3.8 % of the frequency there, so the model prints no loop figures at ff
and the bands bench misses 7 of its cases. At ss the ten-cycle run corrects too slowly for the sign check and the
settling run does not lock. The temperature ramps lose lock at the coarse ladder's segment boundaries, and the
jitter is dominated by the noise of vt. The flow rows wait for the logic's place and route. Every open item, with
its reason, is in `signoff/pending`, which CI prints, and each attempt at a row is in `doc/attempts.rst`.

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
| benches/ | Sign-off benches (osc, tdc, settle, cycles, model, bands, logic) and block benches in benches/blocks/ |
| baftune/ | Bench support in Python: running decks and the measurements |
| model/ | The loop model: plant, logic twin, calibration, figures and phase noise |
| tests/ | Tests of the measurements and the logic (tests/logic/ runs cocotb on Icarus) |
| signoff/ | The sign-off configurations (the macro, and the drawn dco alone), the locked limits and the list of open items |
| scripts/ | Plots, the bench-time table and the parallel-device reduction of the extracted dco |
| doc/ | Design notes, the design review, the register map and the datasheet |

## Tools

The project needs these tools on the path: ngspice 45 with its XSPICE code models and the Icarus bridge for
d_cosim, Icarus Verilog, Verilator, Yosys with read_slang, Magic and netgen, a Python with the klayout module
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
