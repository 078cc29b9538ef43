prescaler chain, cml2cmos, div4 and edgemon driven like the tank at both lock frequencies

.include $ROOT/blocks/presc_chain.sp

.param frequency=10.85e9
.param program0=1
.param amplitude=0.25
.param source_resistance=50
.param stop=1

* TANK DRIVE
* Drive and chain bias stop at time stop. Without its drive the chain free-runs
* near 720 MHz, so only the bias going too makes the feedback edges go missing.
Btank_p tank_p 0 V = {vdd} + {amplitude} * (time < {stop}) * sin(2 * pi * {frequency} * time)
Btank_n tank_n 0 V = {vdd} - {amplitude} * (time < {stop}) * sin(2 * pi * {frequency} * time)
Rtank_p tank_p sense_p {source_resistance}
Rtank_n tank_n ckn {source_resistance}
Vsense_p sense_p ckp 0

* SUPPLIES
* Each block has its own source, and the bias currents come from the source of their block.
Vdd_chain vdd 0 {vdd}
Vddl_chain vddl_chain 0 {vddl}
Vddl_convert vddl_convert 0 {vddl}
Vddl_divide vddl_divide 0 {vddl}
Vddl_monitor vddl_monitor 0 {vddl}
Ibias1 vdd ibias1 pwl(0 50u {stop} 50u {stop + 0.1n} 0)
Ibias2 vdd ibias2 pwl(0 50u {stop} 50u {stop + 0.1n} 0)
Ibias3 vdd ibias3 pwl(0 50u {stop} 50u {stop + 0.1n} 0)
Ibias4 vdd ibias4 pwl(0 50u {stop} 50u {stop + 0.1n} 0)
Ibias_c2c vddl_convert ibias_c2c 50u

* PROGRAM BITS AND RESET
Vprogram0 p0_drive 0 {program0 * vddl}
Vprogram1 p1_drive 0 {vddl}
Vprogram2 p2_drive 0 {vddl}
Vprogram3 p3_drive 0 {vddl}
Rprogram0 p0_drive p0 1k
Rprogram1 p1_drive p1 1k
Rprogram2 p2_drive p2 1k
Rprogram3 p3_drive p3 1k
Vreset reset_drive 0 pwl(0 0 2n 0 2.1n {vddl})
Rreset reset_drive rst_n 1k

* DIVIDER PATH
Xchain ckp ckn p0 p1 p2 p3 fbp fbn ibias1 ibias2 ibias3 ibias4 vdd vddl_chain 0 presc_chain
Xconvert fbp fbn fb ibias_c2c vdd vddl_convert 0 cml2cmos
Xdivide fb divided rst_n vddl_divide 0 div4
Xmonitor fb ok vddl_monitor 0 edgemon

* LOADS
Cpfd fb 0 5f                     ; pfd feedback input
Clogic_divided divided 0 5f      ; logic clock input
Clogic_ok ok 0 5f                ; logic input

.control
set num_threads=1

* N = 31 AT 10.85 GHZ
tran 1.8433p 40n 0 1.8433p
wrdata presc_n31.dat v(ckp)-v(ckn) v(fb) v(divided) v(ok) v(vdd)*(-i(Vdd_chain))+v(vddl_chain)*(-i(Vddl_chain)) v(vddl_convert)*(-i(Vddl_convert)) v(vddl_divide)*(-i(Vddl_divide)) v(vddl_monitor)*(-i(Vddl_monitor)) v(ckp)-v(vdd) i(Vsense_p)

* N = 30 AT 10.50 GHZ, THEN NO CLOCK
alterparam frequency=10.5e9
alterparam program0=0
alterparam stop=32n
reset
tran 1.9048p 62n 0 1.9048p
wrdata presc_n30.dat v(ckp)-v(ckn) v(fb) v(divided) v(ok) v(vdd)*(-i(Vdd_chain))+v(vddl_chain)*(-i(Vddl_chain)) v(vddl_convert)*(-i(Vddl_convert)) v(vddl_divide)*(-i(Vddl_divide)) v(vddl_monitor)*(-i(Vddl_monitor)) v(ckp)-v(vdd) i(Vsense_p)
.endc
.end
