# Viltra design notes

Each note records a design failure met while building the macro, with its cause and its fix.

## 1 Control

### 1.1 START edge at the PD release

The gate-level run of the logic testbench started a conversion from a START edge that rose 0.6 periods before PD fell, where the RTL run had ignored it. Both synchronizers sample in the same clock, so an edge within one period of the PD release can fall on either side of it, and the two runs differed only in the order of zero-delay events. The rule is now that edges while PD is high are ignored and an edge within one clock of the release may go either way. The testbench raises START three clocks before the release to check the rule, and the datasheet states it.

### 1.2 Unknown outputs in the reset test

Icarus reported unknown outputs at 1015 clock edges where every output bit printed as 0 or 1. `$isunknown` on the concatenation of the outputs misreported in this Icarus build. The reset test now counts an edge as unknown when the reduction XOR of the outputs is x, which is exact for any x or z bit.

## 2 Simulation

### 2.1 Transient tolerance

A 64-cell line with ideal bias took 11 s for 400 ns at `reltol=1e-4` and 3.7 s at the default `1e-3`, with the first cell's delay equal within 0.3 %. A whole conversion simulates eight traversals of about 300 cells, so the long transients keep the default tolerance and `method=gear`.
