bias start-up from the zero state with its block loads

* SUPPLIES AND ENABLE
Vdd vdd 0 dc {vdd} ac 1
Vddl vddl 0 {vddl}
Ven ensrc enhold pwl(0 0 100n 0 100.15n {vddl})
* Vhold lifts en for the sweep over temperature, and drops to 0 for the start-up.
Vhold enhold 0 {vddl}
Ren ensrc en 1k
Cen en 0 5f

Xdut en ibias_vco ibias_pd ibias_qd ibias_bufi ibias_bufq ibias_ps1 ibias_ps2 ibias_ps3 ibias_ps4
+ ibias_c2c ibias_cp ibias_vcm vbias vvar vmid vthr vdd vddl 0 bias

* DIODE LOADS AS IN THE BLOCKS
Vmvco ibias_vco dvco 0
XLvco dvco dvco 0 0 sg13_lv_nmos w=5u l=0.5u
Vmpd ibias_pd dpd 0
XLpd dpd dpd 0 0 sg13_lv_nmos w=5u l=0.5u
Vmqd ibias_qd dqd 0
XLqd dqd dqd 0 0 sg13_lv_nmos w=5u l=0.5u
Vmbufi ibias_bufi dbufi 0
XLbufi dbufi dbufi 0 0 sg13_lv_nmos w=5u l=0.5u
Vmbufq ibias_bufq dbufq 0
XLbufq dbufq dbufq 0 0 sg13_lv_nmos w=5u l=0.5u
Vmps1 ibias_ps1 dps1 0
XLps1 dps1 dps1 0 0 npn13G2 Nx=1
Vmps2 ibias_ps2 dps2 0
XLps2 dps2 dps2 0 0 npn13G2 Nx=1
Vmps3 ibias_ps3 dps3 0
XLps3 dps3 dps3 0 0 sg13_lv_nmos w=5u l=0.5u
Vmps4 ibias_ps4 dps4 0
XLps4 dps4 dps4 0 0 sg13_lv_nmos w=5u l=0.5u
Vmc2c ibias_c2c dc2c 0
XLc2c dc2c dc2c 0 0 sg13_lv_nmos w=5u l=0.5u
Vmcp ibias_cp dcp 0
XLcp dcp dcp 0 0 sg13_lv_nmos w=5u l=0.5u
Vmvcm ibias_vcm dvcm 0
XLvcm dvcm dvcm 0 0 sg13_lv_nmos w=5u l=0.5u

* VOLTAGE LOADS
* vbias carries the core's base current, taken here as a plain sink.
Cvbias vbias 0 0.3p
Ibase vbias 0 10u

* the vco's varactor ladder with its tap capacitors
XRladder4 vvar tap4 0 rppd w=0.5u l=0.5u b=0
XRladder3 tap4 tap3 0 rppd w=0.5u l=65.3u b=0
XRladder2 tap3 tap2 0 rppd w=0.5u l=65.3u b=0
XRladder1 tap2 tap1 0 rppd w=0.5u l=65.3u b=0
XRladder0 tap1 tap0 0 rppd w=0.5u l=65.3u b=0
XRladder_bottom tap0 0 0 rppd w=0.5u l=225.9u b=0
Ctap4 tap4 0 0.6p
Ctap3 tap3 0 0.6p
Ctap2 tap2 0 0.6p
Ctap1 tap1 0 0.6p
Ctap0 tap0 0 0.6p

* the loop filter through its hold switch, which is on at start
Rhold vmid filter 10k
Cfilter filter 0 14p

Cvthr vthr 0 50f

.control
set num_threads=1
option method=trap

* SPREAD OVER TEMPERATURE
dc temp -40 105 5
wrdata temperature.dat v(xdut.vr) v(vvar) v(vbias) i(Vmvco)

* VARACTOR BIAS NOISE
noise v(vvar) Vdd dec 20 100k 100Meg
setplot noise1
wrdata noise.dat onoise_spectrum

* START-UP
alter Vhold dc = 0
tran 0.5n 5u uic
wrdata start.dat v(en) v(xdut.vr) v(vbias) v(vvar) v(vmid) v(vthr) i(Vmvco) i(Vmpd) i(Vmqd) i(Vmbufi) i(Vmbufq) i(Vmps1) i(Vmps2) i(Vmps3) i(Vmps4) i(Vmc2c) i(Vmcp) i(Vmvcm) i(Vdd) i(Vddl)
.endc
.end
