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

RESULTS_TABLE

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
