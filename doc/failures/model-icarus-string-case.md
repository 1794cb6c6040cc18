# String case statement in Icarus

The first reader of the model's parameter file chose each key with a case statement on a string. Icarus 13 compiled it, and every run then stopped at the first key with "VVP ERROR: %cmp/u operand width mismatch" (the tone testbench with a test parameter file). An if-else chain of string comparisons reads the same keys, so the reader now uses one.
