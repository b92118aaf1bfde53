# Test cases

Inputs written by the project for its own tests.

| file | what it is |
|---|---|
| rc_step.sp | ngspice deck of an RC step (1 kOhm, 10 pF, 1 V at 10 ns); the tests run it to get an ASCII raw file, and make a binary, a truncated and a garbled copy of that file |
