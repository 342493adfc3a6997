# d_cosim port limits

ngspice 45's Icarus shim keeps each Verilog port in one 32-bit word, so a 34-bit input
and a 40-bit output came out garbled, and one d_cosim instance with 496 or more output
bits stopped ngspice at start with a failed allocation (279 bits worked).

Fix: the wrapper flash_logic_cosim uses ports of at most 31 bits and outputs each
comparator's trim code T as five bits with Q and CODE (191 bits). The bridge rebuilds
the 17 trim lines of each slice from T with generated lookup tables, by the same rule
as flash_logic's trim register. The trim encoder of flash_logic itself is therefore
exercised by the unit benches, not by the ngspice benches.
