# Test cases

Inputs written by the project for its own tests.

| file | what it is |
|---|---|
| rc_step.sp | ngspice deck of an RC step (1 kOhm, 10 pF, 1 V at 10 ns); the tests run it to get an ASCII raw file, and make a binary, a truncated and a garbled copy of that file |
| stream_0625.bits | bit-stream file of 200 bits at 2.56 MHz, the pattern 10110101 repeated (ones density 0.625, +0.25 of full scale after sinc3), in lines of 64; the tests read it and make garbled, truncated and padded copies of it |
