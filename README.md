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

Every figure below comes from the schematic with estimated wire loads, at the corners of the limits file (tt:
1.20 V, 27 C; ss: 1.14 V, 125 C, wcs passives; ff: 1.26 V, -40 C, bcs passives). They come from one run of
`make check` on a fresh clone (`signoff run signoff/baftune.toml`, 46 minutes), and each names its bench. Nothing is drawn or extracted yet, and the loop model does not
exist yet, so its rows have no figure.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest band, fine code slowest (GHz), at -40 / 125 C | at most 0.80 | 0.476 / 0.413 | 0.348 / 0.301 | 0.640 / 0.554 | osc |
| Highest band, fine code fastest (GHz), at -40 / 125 C | at least 1.00 | 2.345 / 1.627 | 1.946 / 1.392 | 2.814 / 1.886 | osc |
| Least band overlap (% of a band step), at -40 / 125 C | at least 30 | 125 / 89 | 43.6 / 42.3 | 173 / 89.6 | osc |
| Static phase error (ps) | at most 90 at ss with mismatch | | 35.9 | | tdc |
| Settling run locks and settles (behavioural oscillator and dividers) | 1 | 1 (lock at cycle 23) | 0 (-79 ps after 50 cycles) | 1 (lock at cycle 24) | settle |
| Ten cycles on transistors: count error (ff starts 2.09 ns from lock, see the open items) | 0 | 0 | 0 | 0 | cycles |
| Ten cycles on transistors: correction sign | 1 | 1 | 1 | 1 | cycles |
| Power of the analog blocks at 1.00 GHz (mW) | at most 30 at tt | 3.10 | 2.84 | 3.42 | cycles |
| Logic outputs unknown after reset | 0 | 0 | | | logic |

The static phase error is the worst of ten fixed-seed mismatch samples at ss, where the row is set (1.4 to 35.9 ps).
The settling run at ss converges but has not met the lock condition within its 50 cycles, so that row is
open. The rows for lock time, jitter, peaking, the temperature ramp, the reference spur and the model's agreement
wait for the loop model, and the flow rows wait for the logic's place and route. Every open item, with its reason,
is in `signoff/pending`, which CI prints.

![Bands at every corner and temperature end](doc/tuning_curves.png)

![Settling run at tt](doc/lock_tt.png)

Both plots are drawn by `scripts/plot_results.py` from the logs of that run.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block |
| rtl/ | The logic in SystemVerilog, one module a file |
| benches/ | Sign-off benches (osc, tdc, settle, cycles, logic) and block benches in benches/blocks/ |
| baftune/ | Bench support in Python: running decks and the measurements |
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
