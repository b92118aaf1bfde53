*-------------------------------------------------------------------------------
* supply_release.inc  supply ramps and PD release of the whole-circuit decks
*-------------------------------------------------------------------------------
* Needs the parameters vdd, vddd and tpd (PD falls at tpd). The extra corners
* on the straight segments are step control (see clock.inc).

* supplies ramped from 0 in 20 ns with PD high, corners every 1 ns
VDDA vdda 0 pwl(0 0 1n {vdd/20} 2n {vdd/10} 3n {3*vdd/20} 4n {vdd/5} 5n {vdd/4}
+ 6n {3*vdd/10} 7n {7*vdd/20} 8n {2*vdd/5} 9n {9*vdd/20} 10n {vdd/2}
+ 11n {11*vdd/20} 12n {3*vdd/5} 13n {13*vdd/20} 14n {7*vdd/10} 15n {3*vdd/4}
+ 16n {4*vdd/5} 17n {17*vdd/20} 18n {9*vdd/10} 19n {19*vdd/20} 20n {vdd})
VDDD vddd 0 pwl(0 0 1n {vddd/20} 2n {vddd/10} 3n {3*vddd/20} 4n {vddd/5} 5n {vddd/4}
+ 6n {3*vddd/10} 7n {7*vddd/20} 8n {2*vddd/5} 9n {9*vddd/20} 10n {vddd/2}
+ 11n {11*vddd/20} 12n {3*vddd/5} 13n {13*vddd/20} 14n {7*vddd/10} 15n {3*vddd/4}
+ 16n {4*vddd/5} 17n {17*vddd/20} 18n {9*vddd/10} 19n {19*vddd/20} 20n {vddd})

* PD follows VDDD up and falls at tpd, 1 ns edge, 50 Ohm
* Corners through the edge and the 40 ns of bias start-up after it.
VPD  spd 0 pwl(0 0 1n {vddd/20} 2n {vddd/10} 3n {3*vddd/20} 4n {vddd/5} 5n {vddd/4}
+ 6n {3*vddd/10} 7n {7*vddd/20} 8n {2*vddd/5} 9n {9*vddd/20} 10n {vddd/2}
+ 11n {11*vddd/20} 12n {3*vddd/5} 13n {13*vddd/20} 14n {7*vddd/10} 15n {3*vddd/4}
+ 16n {4*vddd/5} 17n {17*vddd/20} 18n {9*vddd/10} 19n {19*vddd/20} 20n {vddd}
+ {tpd} {vddd} {tpd+0.25n} {3*vddd/4} {tpd+0.5n} {vddd/2} {tpd+0.75n} {vddd/4} {tpd+1n} 0
+ {tpd+1.5n} 0 {tpd+2n} 0 {tpd+2.5n} 0 {tpd+3n} 0 {tpd+3.5n} 0 {tpd+4n} 0 {tpd+4.5n} 0 {tpd+5n} 0
+ {tpd+5.5n} 0 {tpd+6n} 0 {tpd+6.5n} 0 {tpd+7n} 0 {tpd+7.5n} 0 {tpd+8n} 0 {tpd+8.5n} 0 {tpd+9n} 0
+ {tpd+9.5n} 0 {tpd+10n} 0 {tpd+10.5n} 0 {tpd+11n} 0 {tpd+11.5n} 0 {tpd+12n} 0 {tpd+12.5n} 0 {tpd+13n} 0
+ {tpd+13.5n} 0 {tpd+14n} 0 {tpd+14.5n} 0 {tpd+15n} 0 {tpd+15.5n} 0 {tpd+16n} 0 {tpd+16.5n} 0 {tpd+17n} 0
+ {tpd+17.5n} 0 {tpd+18n} 0 {tpd+18.5n} 0 {tpd+19n} 0 {tpd+19.5n} 0 {tpd+20n} 0 {tpd+20.5n} 0 {tpd+21n} 0
+ {tpd+21.5n} 0 {tpd+22n} 0 {tpd+22.5n} 0 {tpd+23n} 0 {tpd+23.5n} 0 {tpd+24n} 0 {tpd+24.5n} 0 {tpd+25n} 0
+ {tpd+25.5n} 0 {tpd+26n} 0 {tpd+26.5n} 0 {tpd+27n} 0 {tpd+27.5n} 0 {tpd+28n} 0 {tpd+28.5n} 0 {tpd+29n} 0
+ {tpd+29.5n} 0 {tpd+30n} 0 {tpd+30.5n} 0 {tpd+31n} 0 {tpd+31.5n} 0 {tpd+32n} 0 {tpd+32.5n} 0 {tpd+33n} 0
+ {tpd+33.5n} 0 {tpd+34n} 0 {tpd+34.5n} 0 {tpd+35n} 0 {tpd+35.5n} 0 {tpd+36n} 0 {tpd+36.5n} 0 {tpd+37n} 0
+ {tpd+37.5n} 0 {tpd+38n} 0 {tpd+38.5n} 0 {tpd+39n} 0 {tpd+39.5n} 0 {tpd+40n} 0)
RPD  spd pd 50
