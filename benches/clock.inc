*-------------------------------------------------------------------------------
* clock.inc  bench clock of the whole-circuit decks
*-------------------------------------------------------------------------------
* Needs the parameters vddd, tper, th = tper/2 and tpd; the first rising edge
* starts at tpd + th.
*
* Step control. Each corner of a PWL source is a breakpoint, after which ngspice
* restarts with a short first-order step. Each CLK edge carries extra corners,
* 0.25 ns apart through the ramp and the 8 ns of switching that follow it, so no
* Newton step of the kit's PSP model spans a whole logic or bootstrap
* transition; the waveform is the plain 1 ns ramp and level. Without them the
* whole-circuit runs stopped with NaN at a clock edge (design notes, M2).

* CLK, 1 ns edges, 50 Ohm, first rising edge T/2 after PD falls
VCLK sclk 0 pwl(0 0 0.25n {vddd/4} 0.5n {vddd/2} 0.75n {3*vddd/4} 1n {vddd}
+ 1.25n {vddd} 1.5n {vddd} 1.75n {vddd} 2n {vddd} 2.25n {vddd} 2.5n {vddd} 2.75n {vddd}
+ 3n {vddd} 3.25n {vddd} 3.5n {vddd} 3.75n {vddd} 4n {vddd} 4.25n {vddd} 4.5n {vddd}
+ 4.75n {vddd} 5n {vddd} 5.25n {vddd} 5.5n {vddd} 5.75n {vddd} 6n {vddd} 6.25n {vddd}
+ 6.5n {vddd} 6.75n {vddd} 7n {vddd} 7.25n {vddd} 7.5n {vddd} 7.75n {vddd} 8n {vddd}
+ {th} {vddd} {th+0.25n} {3*vddd/4} {th+0.5n} {vddd/2} {th+0.75n} {vddd/4} {th+1n} 0
+ {th+1.25n} 0 {th+1.5n} 0 {th+1.75n} 0 {th+2n} 0 {th+2.25n} 0 {th+2.5n} 0 {th+2.75n} 0
+ {th+3n} 0 {th+3.25n} 0 {th+3.5n} 0 {th+3.75n} 0 {th+4n} 0 {th+4.25n} 0 {th+4.5n} 0
+ {th+4.75n} 0 {th+5n} 0 {th+5.25n} 0 {th+5.5n} 0 {th+5.75n} 0 {th+6n} 0 {th+6.25n} 0
+ {th+6.5n} 0 {th+6.75n} 0 {th+7n} 0 {th+7.25n} 0 {th+7.5n} 0 {th+7.75n} 0 {th+8n} 0
+ {tper} 0) r=0 td={tpd+th}
RCLK sclk clk 50
