# Output bits above 31 in d_cosim

## What failed

Built with the stock `ngspice vlnggen`, the co-simulation library returned bits 32 to 39 of a 40-bit output vector as copies of bits 0 to 7, and bit 31 read high whenever any of bits 31 to 39 was set. In hasten_ctrl_cosim those bits hold the integer part of the integrator and the registered sign. The one-bit test showed it (a module that sets exactly one of the 40 output bits at a time, driven through adc_bridge and read back through dac_bridge, now `tests/test_loopdeck.py::test_cosim_vector_order_bit_by_bit`). Inputs and output bits 0 to 30 were correct.

The same test gives the order in which XSPICE sees a vector. Port position j of d_cosim's input list is din[23 - j], and position k of its output list is dout[39 - k], so the deck lists both vectors MSB first.

## Cause

vlnggen's C++ shim (verilator_shim.cpp) tests each output bit with `topp->dout & (1 << i)`. The constant is a 32-bit int, so the shift is undefined from bit 32 on (on x86 it wraps to bit i - 32), and `1 << 31` is negative and sign-extends to every bit from 31 up when it meets the 64-bit port.

## Fix

model/loopdeck.py builds the library with a copy of the shim in which every `(1 << ` is `(1ULL << `, placed ahead of the stock one on vlnggen's sourcepath through a .spiceinit in the build folder. vlnggen itself is unchanged, and the build stops if the shim no longer contains the shift it widens. With the copy, all 24 inputs and 40 outputs pass the one-bit test.
