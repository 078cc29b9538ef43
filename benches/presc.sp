prescaler ratios on a tank at both lock frequencies, divide-by-4 and edge monitor on the reference

.include $ROOT/blocks/presc_chain.sp

.param frequency=10.85e9
.param tuning=19.6u
.param drive=0.6m
.param program0=1
.param enable=1
.param ramp=1n
.param reference_stop=0

* TANK
* The coil and a cmim pair tuned to the lock frequency give the first cell the
* tank's own impedance and edges, at the 150 mV a side set in the control block.
Vdd_tank vdd_tank 0 {vdd}
Xcoil tank_p tank_n vdd_tank 0 coil_pi
XCtune_p tank_p 0 cap_cmim w={tuning} l={tuning}    ; about 580 fF, resonant with the coil and the first cell at 10.85 GHz
XCtune_n tank_n 0 cap_cmim w={tuning} l={tuning}
Bcore tank_n tank_p I = {drive} * min(time / {ramp}, 1) * sin(2 * pi * {frequency} * time)

* SUPPLIES
Vdd_chain vdd_chain 0 {vdd}
Vddl_chain vddl_chain 0 {vddl}
Vddl_convert vddl_convert 0 {vddl}
Vddl_divide vddl_divide 0 {vddl}
Vddl_monitor vddl_monitor 0 {vddl}
Vddl_clock vddl_clock 0 {vddl}

* BIAS
* The chain takes the bias block's 50 uA outputs as sources. With the bias block
* on the chain, the operating point at ff_cold finds no solution, and the quad
* bench already runs the block. The monitor run turns them off, so that the chain
* stays quiet while the reference runs at a long time step.
Ibias1 vdd_chain ibias1 {50u * enable}
Ibias2 vdd_chain ibias2 {50u * enable}
Ibias3 vdd_chain ibias3 {50u * enable}
Ibias4 vdd_chain ibias4 {50u * enable}
Ibias_c2c vddl_convert ibias_c2c {50u * enable}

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

* FEEDBACK PATH
Xchain tank_p tank_n p0 p1 p2 p3 fbp fbn ibias1 ibias2 ibias3 ibias4 vdd_chain vddl_chain 0 presc_chain
Xconvert fbp fbn fb ibias_c2c vdd_chain vddl_convert 0 cml2cmos

* FEEDBACK LOAD
* The pfd, div4 and edgemon inputs on fb are their gate capacitance. The cells
* themselves run on the reference below with the chain off, because at the
* tank's time step they add a fifth to every point.
Cpfd fb 0 22f                     ; pfd feedback input, its first edge at tt
Cdiv4 fb 0 3f                     ; first clock inverter of div4
Cedgemon fb 0 7f                  ; delay inverter, pulse NAND and bucket switch of edgemon

* REFERENCE CLOCK
* A pulse source gated by a NAND and buffered by an inverter, both of kit
* devices, gives the reference its real edges. The gate closes while the clock
* is low, and stays closed in the chain runs, where a running reference side
* would double the time per point.
Vclock clock_source 0 pulse(0 {vddl} 0.2n 50p 50p 1.38n 2.857n)
Vgate gate 0 pwl(0 {vddl} {reference_stop + 1p} {vddl} {reference_stop + 51p} 0)
XMnand_na clock_gated clock_source nand_stack 0 sg13_lv_nmos w=1u l=0.13u
XMnand_nb nand_stack gate 0 0 sg13_lv_nmos w=1u l=0.13u
XMnand_pa clock_gated clock_source vddl_clock vddl_clock sg13_lv_pmos w=1u l=0.13u
XMnand_pb clock_gated gate vddl_clock vddl_clock sg13_lv_pmos w=1u l=0.13u
XMbuffer_n ref clock_gated 0 0 sg13_lv_nmos w=1u l=0.13u
XMbuffer_p ref clock_gated vddl_clock vddl_clock sg13_lv_pmos w=2u l=0.13u
Cpfd_ref ref 0 22f                ; pfd reference input, its first edge at tt

* REFERENCE DIVIDER AND MONITOR
Xreference_divide ref clk rst_n vddl_divide 0 div4
Xreference_monitor ref ref_ok vddl_monitor 0 edgemon

* LOGIC INPUTS
Clogic_clk clk 0 5f
Clogic_ref_ok ref_ok 0 5f

.options method=trap
.control
set num_threads=1
save tank_p tank_n fb vddl_chain vddl_convert i(Vdd_chain) i(Vddl_chain) i(Vddl_convert)

* N = 31 AT 10.85 GHZ
* A short run measures the amplitude, and the drive is scaled to 150 mV a side.
* It aims 3% low, because the swing still grows by about that much after 3 ns.
tran 1.8433p 3n 2.5n
meas tran tank_peak max v(tank_p)
meas tran tank_trough min v(tank_p)
let scaled = 0.6m * 0.29 / (tank_peak - tank_trough)
alterparam drive = $&scaled
reset
tran 1.8433p 17.5n 0 1.8433p
let chain_power = v(vdd_chain) * (-i(Vdd_chain)) + v(vddl_chain) * (-i(Vddl_chain))
let convert_power = v(vddl_convert) * (-i(Vddl_convert))
wrdata presc_n31.dat v(tank_p)-v(tank_n) v(fb) v(tank_p) v(tank_n) chain_power convert_power

* N = 30 AT 10.50 GHZ
alterparam frequency = 10.5e9
alterparam tuning = 20.3u
alterparam program0 = 0
alterparam drive = 0.6m
reset
tran 1.9048p 3n 2.5n
meas tran tank_peak max v(tank_p)
meas tran tank_trough min v(tank_p)
let scaled = 0.6m * 0.29 / (tank_peak - tank_trough)
alterparam drive = $&scaled
reset
tran 1.9048p 17.5n 0 1.9048p
let chain_power = v(vdd_chain) * (-i(Vdd_chain)) + v(vddl_chain) * (-i(Vddl_chain))
let convert_power = v(vddl_convert) * (-i(Vddl_convert))
wrdata presc_n30.dat v(tank_p)-v(tank_n) v(fb) v(tank_p) v(tank_n) chain_power convert_power

* REFERENCE, THEN NO EDGES
alterparam drive = 0
alterparam enable = 0
alterparam reference_stop = 45n
reset
save ref clk ref_ok vddl_divide vddl_monitor i(Vddl_divide) i(Vddl_monitor)
tran 10p 80n 0 20p
let divide_power = v(vddl_divide) * (-i(Vddl_divide))
let monitor_power = v(vddl_monitor) * (-i(Vddl_monitor))
wrdata reference.dat v(ref) v(clk) v(ref_ok) v(vddl_monitor) divide_power monitor_power
.endc
.end
