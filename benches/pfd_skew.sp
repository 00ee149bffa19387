bsc_pfd skew at zero phase

* SUPPLIES
vccd vccd 0 {vdd}
vccd_pfd vccd_pfd 0 {vdd}  $ detector alone, for its current
vssd vssd 0 0

* CLOCKS
* Both inputs come through the kit's buf_2, as in the spo bench, with their edges at the same time.
* A 10 ns period keeps the run short. The old detector's widths at 10 and 20 ns agreed within 0.1 ps.
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vfb fb_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xref_drive ref_source vssd vssd vccd vccd ref sky130_fd_sc_hd__buf_2
xfb_drive fb_source vssd vssd vccd vccd fb sky130_fd_sc_hd__buf_2

* DETECTOR AND LOADS
xpfd vccd_pfd vssd ref fb up upb dn dnb far_up far_dn bsc_pfd
cup up 0 20f  $ pump source switch
cupb upb 0 20f  $ pump dummy switch
cdn dn 0 20f
cdnb dnb 0 20f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cfar_up far_up 0 5f  $ synchroniser flop input and wire
cfar_dn far_dn 0 5f

.options method=trap

.control
set num_threads=1

* THIRD EDGE
* The first edges meet an arbitrary power-up state, so the third rising edge at 22 ns is measured.
* A 5 ps step read the widths within 0.2 ps of a 2 ps step.
tran 1p 24n 0 5p
let half = 0.5*v(vccd)[0]
meas tran ref_edge when v(ref)=$&half rise=1 td=21n
meas tran fb_edge when v(fb)=$&half rise=1 td=21n
meas tran up_rise when v(up)=$&half rise=1 td=21n
meas tran up_fall when v(up)=$&half fall=1 td=21n
meas tran dn_rise when v(dn)=$&half rise=1 td=21n
meas tran dn_fall when v(dn)=$&half fall=1 td=21n
meas tran upb_fall when v(upb)=$&half fall=1 td=21n
meas tran upb_rise when v(upb)=$&half rise=1 td=21n
meas tran dnb_fall when v(dnb)=$&half fall=1 td=21n
meas tran dnb_rise when v(dnb)=$&half rise=1 td=21n
* Edge times between fixed levels (0.18 and 1.44 V) at every corner, for comparing detectors.
meas tran up_edge trig v(up) val=0.18 rise=1 td=21n targ v(up) val=1.44 rise=1 td=21n
meas tran upb_edge trig v(upb) val=1.44 fall=1 td=21n targ v(upb) val=0.18 fall=1 td=21n
meas tran idd avg i(vccd_pfd) from=12n to=22n

* FIGURES
* Widths and skew in ps. The detector's own skew adds back the difference of its input edges,
* which the two clock buffers set.
let up_width_ps = (up_fall-up_rise)*1e12
let dn_width_ps = (dn_fall-dn_rise)*1e12
let skew_ps = up_width_ps-dn_width_ps
let input_ps = (ref_edge-fb_edge)*1e12
let detector_skew_ps = skew_ps+input_ps
let delay_ps = (up_rise-ref_edge)*1e12
let dn_delay_ps = (dn_rise-fb_edge)*1e12
let up_upb_rise_ps = (up_rise-upb_fall)*1e12
let up_upb_fall_ps = (up_fall-upb_rise)*1e12
let dn_dnb_rise_ps = (dn_rise-dnb_fall)*1e12
let dn_dnb_fall_ps = (dn_fall-dnb_rise)*1e12
let up_edge_ps = up_edge*1e12
let upb_edge_ps = upb_edge*1e12
let idd_ua = -idd*1e6
print up_width_ps dn_width_ps skew_ps input_ps detector_skew_ps delay_ps dn_delay_ps
print up_upb_rise_ps up_upb_fall_ps dn_dnb_rise_ps dn_dnb_fall_ps up_edge_ps upb_edge_ps idd_ua
.endc

.end
