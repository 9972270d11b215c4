Baftune datasheet
=================

Baftune is an all-digital PLL hard macro for IHP SG13G2 on sg13_lv devices. From a 50 MHz reference it gives
1.00 GHz (N = 20) or 0.80 GHz (N = 16) for a half-rate serializer, with a 1.5 MHz loop bandwidth. The oscillator
is a three-stage multiloop ring after "A Low-Noise Multi-GHz CMOS Multiloop Ring Oscillator With Coarse and Fine
Frequency Tuning" (Liu et al., Section II). A 7-bit resistor-ladder DAC moves the gate voltage of the PMOS loads
over 128 bands, and a 9-bit current DAC sets the tail current of the cross-coupled latch in each cell, which gives
a fine step near 100 kHz at 1 GHz. A 64-tap delay-line TDC compares the divided clock with the reference, and a PI
filter in the logic closes the loop one reference cycle after each sample.

This is a first release at schematic level. No block is drawn yet, the loop model is not built, and the start-up
sequencer, band search and calibrations are not in the logic yet. The open items are listed in the sign-off
configuration's pending list.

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

RESULTS_TABLE

Blocks
------

==============  =========================================================  =======
Block           Contents                                                   Devices
==============  =========================================================  =======
dco_cell        multiloop delay cell with latch-tail fine tuning           DEVICES_dco_cell
dco_core        three cells, AC-coupled ring-to-CMOS buffers               DEVICES_dco_core
fine_dac        9-bit binary current DAC over a fixed current, vt diode    DEVICES_fine_dac
coarse_dac      two-level rppd string, 128 levels, monotonic by design     DEVICES_coarse_dac
bias            beta multiplier on rppd with start-up                      DEVICES_bias
div2            TSPC divide-by-2                                           DEVICES_div2
div45           TSPC divide-by-4/5                                         DEVICES_div45
tdc             64-tap line, sense amplifiers, replica, PFD, ckr           DEVICES_tdc
out_buffer      two-inverter CMOS buffer                                   DEVICES_out_buffer
==============  =========================================================  =======
