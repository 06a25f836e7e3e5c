* core_mirror.sp  output_core mirror ratio at quiescent, en high
.include spice/xfmr.spice
.include spice/krivane.spice
.include spice/output_core.spice

* ----------------------------------------------------------------------------
* Supply, reference and enable
* ----------------------------------------------------------------------------
vsup   vcc     0       {vdd}
vref   vcc     rs      0
iref   rs      ref     {iref_output}
vhb    ref     hb      0
ven    enl     0       pulse(0 {vlogic} 2n 100p 100p 1u 2u)
ren    enl     en      500

* ----------------------------------------------------------------------------
* Core with its DC surroundings in the PA
* ----------------------------------------------------------------------------
* The bias line reaches both bases through the X2 secondary half-windings and
* the collectors reach vcc through the X3 primary, so only their DC
* resistance is kept. The emitter returns are the 0.3 ohm estimate a half.
rinp   bias    in_p    0.23
rinn   bias    in_n    0.23
voutp  vcc     col_p   0
voutn  vcc     col_n   0
routp  col_p   out_p   0.28
routn  col_n   out_n   0.28
remp   emit_p  0       0.3
remn   emit_n  0       0.3
ccbp   cb_p    0       20p
ccbn   cb_n    0       20p
xcore  out_p out_n in_p in_n bias cb_p cb_n emit_p emit_n ref hb vcc 0 en output_core

* ----------------------------------------------------------------------------
* Transient to a settled quiescent point
* ----------------------------------------------------------------------------
* en rises at 2 ns from the trickle state. The reference is compared with the
* cascode collector current, averaged late enough that the self-heating has
* settled, and the drift between the last two windows shows that it has.
.control
save voutp#branch voutn#branch vref#branch
tran 50p 60n 0 0.5n
let icol = i(voutp) + i(voutn)
meas tran icol_early avg icol from=40n to=50n
meas tran icol_late  avg icol from=50n to=60n
meas tran iref_late  avg i(vref) from=50n to=60n
let mirror_ratio = icol_late / iref_late
let rf_current_ma = icol_late * 1e3
let drift_pct = 100 * (icol_late - icol_early) / icol_late
print mirror_ratio rf_current_ma drift_pct
.endc
.end
