# Test cases

Inputs written by the project for its own tests.

| file | what it is |
|---|---|
| rc_step.sp | ngspice deck of an RC step (1 kOhm, 10 pF, 1 V at 10 ns) |
| rc_step.raw | ASCII raw file written by ngspice from rc_step.sp (its date line blanked) |
| garbled.raw | rc_step.raw with the variable line of v(out) broken, which the reader must refuse |
