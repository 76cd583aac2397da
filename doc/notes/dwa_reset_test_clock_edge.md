# Reset test and the first clock edge

A trial with the pointer reset made synchronous to the clock (pl at the time) still gave `unknown_outputs = 0` in the first version of the Icarus reset bench. The bench lowered the clock from x to 0 while rst_n was asserted, and that transition counts as a falling edge, so the synchronous reset cleared the pointer as well. The bench now raises the clock before rst_n is released and samples the outputs before it ever falls. The same trial then gave 192 unknown output bits, and the design with its asynchronous reset gave none.

The clock is now p1, and code and sel are registers too. The trial repeated on that RTL, with every register reset synchronously, gives 216 unknown output bits, and the design gives none.
