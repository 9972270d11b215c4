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
  ▲               │                            ▼               ▼
  └── ckv ◄── dco_core (3 multiloop cells) ◄── coarse_dac    fine_dac ◄── bias
                  │                            (rppd ladder) (current DAC)
                  └──► out_buffer ──► ckout (serializer input)
```

## Results

Every figure below comes from one run of `make check` on a fresh clone (`signoff run signoff/baftune.toml`, 52
minutes on 8 cores), at the corners of the limits file (tt: 1.20 V, 27 C; ss: 1.14 V, 125 C, wcs passives; ff:
1.26 V, -40 C, bcs passives). Transistor figures are from the schematic with estimated wire loads, since nothing is
drawn yet. Model figures come from the loop model on block tables that the model bench measures at the same
corner, and jitter is an estimate from the ISF and .noise.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest band, fine slowest (GHz), -40 / 125 C | at most 0.80 | 0.486 / 0.404 | 0.352 / 0.289 | 0.661 / 0.544 | osc, schematic |
| Highest band, fine fastest (GHz), -40 / 125 C | at least 1.00 | 2.459 / 1.694 | 2.007 / 1.423 | 2.948 / 1.960 | osc, schematic |
| Least band overlap (%), -40 / 125 C | at least 30 | 183 / 189 | 111 / 134 | 244 / 196 | osc, schematic |
| Static phase error (ps), ss with mismatch | at most 90 | | 53.7 | | tdc, schematic |
| Settling run locks and settles | 1 | 1 (cycle 21) | 1 (cycle 21) | 1 (cycle 22) | settle, behavioural oscillator and dividers |
| Ten cycles on transistors: count error / sign | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | cycles, schematic |
| Ten cycles: starting error (ps) | within 40 | +30.0 | +29.7 | +29.9 | cycles, schematic |
| Power at 1.00 GHz (mW) | at most 30 at tt | 3.11 | 2.88 | 3.42 | cycles, schematic |
| Lock time (us) | at most 20 | 19.6 | 20.14 | 40 (parks) | model |
| Bandwidth, worst (MHz) | 1.2 to 1.8 | 2.11 | 1.12 | none | model |
| Peaking (dB) | at most 1.5 | 1.14 | 1.27 | none | model |
| Ramp: lock drops / peak error (ps) | 0 / 200 | 27 / 721 | 37 / 1254 | none | model |
| Reference spur (dBc) | at most -35 | -186.6 | -174.3 | none | model |
| Integrated jitter (ps) | at most 13 | 18.6 | 14.5 | none | model, estimate |
| Model against the settling run (%) | at most 20 | 65.9 | 55.9 | 7.95 | settle and model |
| Logic bench failures / unknowns after reset | 0 / 0 | 3 / 0 | | | logic |

At ff the calibration at N = 16 parks two of its eight seeded starts with the step flag at -40 C, because the band
step there (62 codes) falls under the logic's fixed 75-code limit, so the model prints no loop figures at ff.
The temperature ramps lose lock at the coarse ladder's segment boundaries, where every eighth band step is larger
than the tracker's estimates, and the jitter is dominated by the noise of vt. The model agreement is held off by
an offset of about 1.2 taps that the TDC shows inside the closed-loop decks and not in its own bench. The flow rows
wait for the logic's place and route. Every open item, with its reason, is in `signoff/pending`, which CI prints.

After this run the model's anchor sweep went from 12 to 15 ns a segment, because the planted ladder fault left a
band slower than the 12 ns window at ss and the bands bench stopped there. The bands bench was rerun at every
corner with it (0 misses clean, 8 misses at tt with the fault), and the model bench was not rerun.

![Bands of the first cut at every corner and temperature end](doc/tuning_curves.png)

![Phase noise of the DCO by source at tt, estimate](doc/phase_noise.png)

The tuning curves are the first cut's, drawn by `scripts/plot_results.py`, and the phase-noise plot is drawn by
`scripts/plot_phase_noise.py` from the run named on it.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block |
| rtl/ | The logic in SystemVerilog, one module a file |
| benches/ | Sign-off benches (osc, tdc, settle, cycles, model, bands, logic) and block benches in benches/blocks/ |
| baftune/ | Bench support in Python: running decks and the measurements |
| model/ | The loop model: plant, logic twin, calibration, figures and phase noise |
| tests/ | Tests of the measurements and the logic (tests/logic/ runs cocotb on Icarus) |
| signoff/ | The sign-off configuration, the locked limits and the list of open items |
| doc/ | Design notes, the design review, the register map and the datasheet |

## Tools

The project needs these tools on the path: ngspice 45 with its XSPICE code models and the Icarus bridge for
d_cosim, Icarus Verilog, Verilator, Yosys with read_slang, and `signoff`, the sign-off command of this machine,
which judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The kit is ihp-sg13g2 under
`$PDK_ROOT`. The Python packages are numpy, scipy, numba, control, cocotb, matplotlib and pytest.

## Commands

Run the closed loop at the typical corner (the settling run, then the ten-cycle run on transistors):

    make loop-tt

Pass the tests (the measurement and logic tests, then `signoff run signoff/baftune.toml` whole, the open items
and each bench's time):

    make check
