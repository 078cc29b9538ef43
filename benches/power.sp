whole chip supply power near lock at N = 31

.include $ROOT/blocks/lo_top.sp
.include $ROOT/blocks/presc_chain.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* REFERENCE
* The reference starts high, because with it low at DC the whole top's operating point does not
* converge (the PFD and both dividers sit on one side and every stepping method ends in NaN).
Vref refsource 0 pulse({vddl} 0 1n 50p 50p 1.3786n 2.8571n)
Rref refsource ref 100

* CONTROL LEVELS
* The codes that lo_ctrl holds in lock at tt: band 1, trim 11, p = 1111, pump step 1 and the loop closed.
Vhigh high 0 {vddl}
Rband0 high band0 1k
Rband1 0 band1 1k
Rband2 0 band2 1k
Rtrim0 high trim0 1k
Rtrim1 high trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 high trim3 1k
Rtrim4 0 trim4 1k
Rp0 high p0 1k
Rp1 high p1 1k
Rp2 high p2 1k
Rp3 high p3 1k
Rhold 0 hold 1k
Rcp_en high cp_en 1k
Rcp_code0 high cp_code0 1k
Rcp_code1 0 cp_code1 1k
Rfar_clr 0 far_clr 1k
Rbias_en high bias_en 1k
Rrst_n high rst_n 1k

Xtop ref lo_ip lo_in lo_qp lo_qn clk fb4 amp_hi far vc_lo vc_hi ref_ok fb_ok
+ band0 band1 band2 trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 hold cp_en cp_code0 cp_code1 far_clr bias_en rst_n
+ vdd vddl 0 lo_top

* MIXER INPUTS
Cmixip lo_ip 0 100f
Cmixin lo_in 0 100f
Cmixqp lo_qp 0 100f
Cmixqn lo_qn 0 100f

* LOGIC INPUT LOADS
* clk and fb4 meet the logic at a clock buffer, whose load the logic run charges and counts.
Cclk clk 0 5f
Cfb4 fb4 0 5f
Camp_hi amp_hi 0 3f
Cfar far 0 3f
Cvc_lo vc_lo 0 3f
Cvc_hi vc_hi 0 3f
Cref_ok ref_ok 0 14f
Cfb_ok fb_ok 0 3f

* START-UP KICK
Ikick xtop.tp xtop.tn pulse(0 1m 100p 10p 10p 20p 1)

* START HOLD
* The filter input is held at the stored seed's vctrl through 100 Ohm until 0.9 ns. The PFD rests
* with dn set, so with the pump on and the filter free the pump pulls vctrl to ground at DC, and
* source stepping then fails.
Vstart start_drive 0 dc 0.35
Rstart start_drive xtop.cpout 100

.control
set num_threads=1
* Source stepping alone. Plain Newton and gmin stepping end in NaN in an npn13G2 thermal node on this
* deck, even from its own solution. The transient operating point is cut to 0.1 ns, so that a
* fallback ends at once and the bench fails it from the log.
optran 1 0 1 2e-12 1e-10 0
option method=trap
stop when time = 0.9n
tran 2p 24n 0 1.8p
alter rstart = 1e12
resume
wrdata power.dat v(ref) i(Vdd) i(Vddl) v(xtop.tp) v(xtop.tn)
.endc
.end
