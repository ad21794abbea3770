* pacsi settling: a held value taken at fclk right after a full-span step, against the same level held in a period stretched to 0.5 us
.include ../cells/pacsi.spice
.include fixture_parts.spice
.param vdd=1.8
.param fclk=10e6

* Periods 0 to 8 at fclk, 9 stretched, 10 and 11 at fclk, 12 stretched, 13 at fclk for the last read
.param period={1/fclk}
.param edge=0.5n
.param t9={9*period}
.param t10={t9+0.5u}
.param t11={t10+period}
.param t12={t11+period}
.param t13={t12+0.5u}
vclk clk_src 0 pwl(0 0 {0*period+edge} {vdd} {0*period+0.5*period} {vdd} {0*period+0.5*period+edge} 0
+ {1*period} 0 {1*period+edge} {vdd} {1*period+0.5*period} {vdd} {1*period+0.5*period+edge} 0
+ {2*period} 0 {2*period+edge} {vdd} {2*period+0.5*period} {vdd} {2*period+0.5*period+edge} 0
+ {3*period} 0 {3*period+edge} {vdd} {3*period+0.5*period} {vdd} {3*period+0.5*period+edge} 0
+ {4*period} 0 {4*period+edge} {vdd} {4*period+0.5*period} {vdd} {4*period+0.5*period+edge} 0
+ {5*period} 0 {5*period+edge} {vdd} {5*period+0.5*period} {vdd} {5*period+0.5*period+edge} 0
+ {6*period} 0 {6*period+edge} {vdd} {6*period+0.5*period} {vdd} {6*period+0.5*period+edge} 0
+ {7*period} 0 {7*period+edge} {vdd} {7*period+0.5*period} {vdd} {7*period+0.5*period+edge} 0
+ {8*period} 0 {8*period+edge} {vdd} {8*period+0.5*period} {vdd} {8*period+0.5*period+edge} 0
+ {t9} 0 {t9+edge} {vdd} {t9+0.5*0.5u} {vdd} {t9+0.5*0.5u+edge} 0
+ {t10} 0 {t10+edge} {vdd} {t10+0.5*period} {vdd} {t10+0.5*period+edge} 0
+ {t11} 0 {t11+edge} {vdd} {t11+0.5*period} {vdd} {t11+0.5*period+edge} 0
+ {t12} 0 {t12+edge} {vdd} {t12+0.5*0.5u} {vdd} {t12+0.5*0.5u+edge} 0
+ {t13} 0 {t13+edge} {vdd} {t13+0.5*period} {vdd} {t13+0.5*period+edge} 0)

* Full-span steps on phase 2, while in is on the dump diode: up before period 8, down before period 11.
* Period 10 keeps the level of the step up, so that its reference is read before the step down.
isense 0 sense pwl(0 50u {7.9*period} 50u {7.9*period+1n} 150u {t11-0.1*period} 150u {t11-0.1*period+1n} 50u)

vsupply vdd 0 {vdd}
xdut vdd 0 iref in out clk pacsi

* The source's own current shows each input change without the switches' spikes of i(vin)
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk) v(xdut.p1) i(vin) i(vdiode) @isense[current]
tran 0.1n 2.25u 0 0.2n
wrdata settling.dat v(clk) v(xdut.p1) i(vin) i(vdiode) @isense[current]
.endc
.end
