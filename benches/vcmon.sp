vcmon thresholds on a slow vctrl ramp

.param low=0.15
.param high={vddl - 0.15}
.param start=1u
.param ramp=20u

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl_bias vddl 0 {vddl}
Vddl_monitor vddl_monitor 0 {vddl}
Ven en_drive 0 {vddl}
Ren en_drive en 1k

* BIAS
Xbias en ibias_vco ibias_pd ibias_qd ibias_bufi ibias_bufq ibias_ps1 ibias_ps2 ibias_ps3 ibias_ps4
+ ibias_c2c ibias_cp ibias_vcm vbias vvar vmid vthr vdd vddl 0 bias

* VCTRL RAMP
* Up and down over the whole window, slow against the comparators' delay. The
* source resistor stands for the filter's R1 and the wire to the monitor.
Vramp ramp 0 pwl(0 {low} {start} {low} {start + ramp} {high} {start + 2 * ramp} {low})
XRsource ramp vctrl 0 rppd w=0.5u l=19.4u b=0      ; 10 kOhm, near the filter's R1
Cwire vctrl 0 5f                                    ; 50 um to the varactor bias

* MONITOR
Vsense_bias ibias_vcm ibias_monitor 0
Xdut vctrl vc_lo vc_hi ibias_monitor vddl_monitor 0 vcmon

* LOGIC INPUTS
XMload_lo_n load_lo vc_lo 0 0 sg13_lv_nmos w=0.42u l=0.13u
XMload_lo_p load_lo vc_lo vddl vddl sg13_lv_pmos w=0.84u l=0.13u
XMload_hi_n load_hi vc_hi 0 0 sg13_lv_nmos w=0.42u l=0.13u
XMload_hi_p load_hi vc_hi vddl vddl sg13_lv_pmos w=0.84u l=0.13u

.control
set num_threads=1
tran 5n 41u 0 10n
let supply_current = -i(Vddl_monitor)
wrdata vcmon_ramp.dat v(vctrl) v(vc_lo) v(vc_hi) v(vddl_monitor) supply_current i(Vsense_bias)
.endc
.end
