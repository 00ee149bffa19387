bsc_pfd detector at five feedback offsets

* SUPPLIES
vccd vccd 0 {vdd}
vccd_pfd vccd_pfd 0 {vdd}  $ detector alone, for its current
vssd vssd 0 0

* CLOCKS
* The late input starts after two edges of the early one, which puts the detector in the intended
* state whatever its power-up state. Each case sets the two start times.
.param ref_start=2n fb_start=27n
vref ref_source 0 pulse({vdd} 0 {ref_start} 100p 100p 9.9n 20n)
vfb fb_source 0 pulse({vdd} 0 {fb_start} 100p 100p 9.9n 20n)
xref_drive ref_source vssd vssd vccd vccd ref sky130_fd_sc_hd__inv_1
xfb_drive fb_source vssd vssd vccd vccd fb sky130_fd_sc_hd__inv_1

* DETECTOR AND LOADS
xpfd vccd_pfd vssd ref fb up upb dn dnb far_up far_dn bsc_pfd
cup up 0 20f  $ pump source switch
cupb upb 0 20f  $ pump dummy switch
cdn dn 0 20f
cdnb dnb 0 20f
cfar_up far_up 0 5f  $ synchroniser flop input and wire
cfar_dn far_dn 0 5f

.options method=trap

.control
set num_threads=1

* FEEDBACK 5 NS LATE
alterparam ref_start=2n
alterparam fb_start=27n
reset
tran 10p 82n 0 1n
meas tran far_up_lag5_v find v(far_up) at=81n
meas tran far_dn_lag5_v find v(far_dn) at=81n
let half = 0.5*v(vccd)[0]
let far_up_lag5 = far_up_lag5_v gt half
let far_dn_lag5 = far_dn_lag5_v gt half
print far_up_lag5 far_dn_lag5

* FEEDBACK 5 NS EARLY
alterparam ref_start=27n
alterparam fb_start=2n
reset
tran 10p 82n 0 1n
meas tran far_up_lead5_v find v(far_up) at=81n
meas tran far_dn_lead5_v find v(far_dn) at=81n
let half = 0.5*v(vccd)[0]
let far_up_lead5 = far_up_lead5_v gt half
let far_dn_lead5 = far_dn_lead5_v gt half
print far_up_lead5 far_dn_lead5

* FEEDBACK 15 NS LATE
alterparam ref_start=2n
alterparam fb_start=37n
reset
tran 10p 82n 0 1n
meas tran far_up_lag15_v find v(far_up) at=81n
meas tran far_dn_lag15_v find v(far_dn) at=81n
let half = 0.5*v(vccd)[0]
let far_up_lag15 = far_up_lag15_v gt half
let far_dn_lag15 = far_dn_lag15_v gt half
print far_up_lag15 far_dn_lag15

* FEEDBACK 15 NS EARLY
alterparam ref_start=37n
alterparam fb_start=2n
reset
tran 10p 82n 0 1n
meas tran far_up_lead15_v find v(far_up) at=81n
meas tran far_dn_lead15_v find v(far_dn) at=81n
let half = 0.5*v(vccd)[0]
let far_up_lead15 = far_up_lead15_v gt half
let far_dn_lead15 = far_dn_lead15_v gt half
print far_up_lead15 far_dn_lead15

* FEEDBACK ALIGNED
alterparam ref_start=2n
alterparam fb_start=2n
reset
* Tighten the step control here, because pulse width and skew are read to a few ps.
option trtol=1
tran 10p 82n 0 1n
meas tran far_up_zero_v find v(far_up) at=81n
meas tran far_dn_zero_v find v(far_dn) at=81n
let half = 0.5*v(vccd)[0]
let far_up_zero = far_up_zero_v gt half
let far_dn_zero = far_dn_zero_v gt half
print far_up_zero far_dn_zero
let half = 0.5*v(vccd)[0]
meas tran up_width trig v(up) val=$&half rise=1 td=60n targ v(up) val=$&half fall=1 td=60n
meas tran dn_width trig v(dn) val=$&half rise=1 td=60n targ v(dn) val=$&half fall=1 td=60n
meas tran up_rise when v(up)=$&half rise=1 td=60n
meas tran upb_fall when v(upb)=$&half fall=1 td=60n
meas tran up_fall when v(up)=$&half fall=1 td=60n
meas tran upb_rise when v(upb)=$&half rise=1 td=60n
meas tran dn_rise when v(dn)=$&half rise=1 td=60n
meas tran dnb_fall when v(dnb)=$&half fall=1 td=60n
meas tran idd avg i(vccd_pfd) from=22n to=82n
let reset_ps = up_width*1e12
let reset_dn_ps = dn_width*1e12
let skew_up_upb_ps = abs(up_rise-upb_fall)*1e12
let skew_up_upb_fall_ps = abs(up_fall-upb_rise)*1e12
let skew_dn_dnb_ps = abs(dn_rise-dnb_fall)*1e12
let skew_up_dn_ps = abs(up_rise-dn_rise)*1e12
let idd_ua = -idd*1e6


print reset_ps reset_dn_ps skew_up_upb_ps skew_up_upb_fall_ps skew_dn_dnb_ps skew_up_dn_ps idd_ua
.endc

.end
