# BIST and its testbench

## Port vectors wider than 32 bits

The wrapper first had one 66-bit input vector, to keep clear of the way Verilator reorders ports. vlnggen failed to compile it, because the ngspice shim has no case for Verilator's wide ports (VL_INW). A 40-bit port compiled, but in a test deck its bit 39 arrived on bit 7, because the shim builds its bit masks by shifting an int.

Every port of bist_cosim is now at most 32 bits: a 2-bit control vector and two 32-bit vectors for the Q and QB samples. Verilator lists ports by width class and then in declaration order, so the narrow vector is declared first and the order is the same either way. The Makefile stops if the generated inputs.h lists them in another order.

## Library name from vlnggen

vlnggen names the library after the first source whose name ends in .v. With only .sv sources it wrote a file called `.so`. The Makefile now links the wrapper into build/rtl as bist_cosim.v, which gives build/rtl/bist_cosim.so.

## Error count printed as zero with no macro

The first deck printed `bit_errors = 0` with nothing driving Q and QB. In ngspice's control language a `>` inside a `let` line is output redirection (the run left a file named `half)`), and `errors{$bit}` was not expanded inside `foreach`, so the count never saw the error bits. The deck now uses `gt` and one line per pair of bits, and a missing vector is an ngspice error that voids the run.

## Two d_cosim instances in one deck

A stand-in of the macro in a second d_cosim instance (Icarus) made ngspice crash with a segmentation fault, after the warning "Duplicate value 1 in cm_irreversible()". Both instances had the default irreversible=1. Giving the second instance irreversible=2 fixed it.

## Lower case in sim_args

The Icarus stand-in loaded only the program whose file name was in lower case. ngspice folds the strings of a vector parameter such as sim_args to lower case, and the instance then runs with no ports and only a "mismatched XSPICE/co-simulator input counts" warning. Program names are now in lower case. The `simulation` path keeps its case (checked through a directory named UpperCase), so $ROOT may hold capitals.
