* ============================================================================
* krivane.spice  staggered transformer-matched 60 GHz PA top
* ============================================================================
*
* Transformer tuning is set by f1, f2 and f3. Both windings of a transformer
* scale by (60 GHz / f)^2 from their 60 GHz values, which moves its resonance
* with the device capacitance to f. The synchronously tuned baseline is this
* subcircuit with f1 = f2 = f3 = 60g.
*
* The driver's strap, the emitter-return and feed estimates and lscale, a
* factor on every winding inductance, are instance parameters for the sweeps
* outside CI. The driver's strap is 5 pH a half because its bypass sits on
* both sides of each cascode device. The output stage's bypasses are drawn
* inside its core beside each cell.

* reference currents the IP is specified with, sourced into iref1 and iref2
* from vcc at every corner
.param iref_driver = 1m
.param iref_output = 760u

* drawn leads of the output core between its busses and its port pins
.include spice/output_paths.spice

* transformer values fitted to the drawn windings, taken with fitted = 1
.include spice/xfmr_fitted.spice

.subckt krivane in_p in_n out_p out_n vcc gnd iref1 iref2 en
+ f1=60g f2=40g f3=70g
+ lstrap=5p rstrap=0.1 lemit=10p remit=0.3 lfeed=50p rfeed=0.2 wdamp=75u lscale=1
+ fitted=0

* ----------------------------------------------------------------------------
* Transformer values at 60 GHz
* ----------------------------------------------------------------------------
* X2 and X3 are retuned for the compact core, whose collectors carry about
* 42 fF a side and whose output bases about 36 fF: X2 is 0.75 of its earlier
* values and X3's primary 0.63. The stagger was searched with them (X1 at
* 60 GHz, X2 at 40 GHz, X3 at 70 GHz), on the extracted core over the four
* corners. X3's secondary is 135 pH rather than 115 pH, which lowers the
* collector load, so that the output cascode's peak VCB at fast_cold and
* +3 dBm stays within BVCBO. The bias of both stages rises with temperature,
* which lowers the gain at the cold corners and so their peak swing.
.param lp1_60 = 458.5p ls1_60 = 458.5p
.param lp2_60 = 240.9p ls2_60 = 96.4p
.param lp3_60 = 223.3p ls3_60 = 135p
.param tune1  = {(60g/f1)**2}
.param tune2  = {(60g/f2)**2}
.param tune3  = {(60g/f3)**2}

* top-metal winding resistance estimates, end to end
* TopMetal2 11 mohm/sq, TopMetal1 18 mohm/sq, single turn about 200 um by 8 um
.param rdc1p = 0.28   rdc1s = 0.45
.param rdc2p = 0.56   rdc2s = 0.45
.param rdc3p = 0.56   rdc3s = 0.45

* ----------------------------------------------------------------------------
* Input transformer
* ----------------------------------------------------------------------------
X1 in_p in_n gnd drv_in_p drv_in_n bias1 gnd xfmr
+ lp={lp1_60*tune1*lscale*(fitted ? x1_lpr : 1)} ls={ls1_60*tune1*lscale*(fitted ? x1_lsr : 1)}
+ k={fitted ? x1_k : 0.74} khp={fitted ? x1_khp : 0.2} khs={fitted ? x1_khs : 0.2} kcm={fitted ? x1_kcm : 0}
+ rdcp={fitted ? x1_rdcp : rdc1p} rdcs={fitted ? x1_rdcs : rdc1s}
+ cww={fitted ? x1_cww : 15e-15} csubp={fitted ? x1_csubp : 4e-15} csubs={fitted ? x1_csubs : 8e-15}

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------
* The 0 V source closes the mirror loop from the reference pin to the helper
* base, and is where the loop bench breaks it.
Vhb1 iref1 hb1 0
Xdrv drv_out_p drv_out_n drv_in_p drv_in_n bias1 cb1_p cb1_n emit1_p emit1_n
+ iref1 hb1 vcc gnd en driver

* cascode-base straps, local bypasses and dampers
Lcb1p  cb1_p   cb1p_s  {lstrap}
Rcb1p  cb1p_s  cb1p_b  {rstrap}
Xcb1pa cb1p_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1pb cb1p_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1pc cb1p_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1pd cb1p_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1pe cb1p_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1pf cb1p_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1pg cb1p_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1ph cb1p_b  gnd  gnd  cap_rfcmim w=10u l=10u
XRd1p  cb1p_b  cb1p_d  gnd  rppd w={wdamp} l=0.5u b=0
Xcd1pa cb1p_d  gnd  gnd  cap_rfcmim w=20u l=20u
Xcd1pb cb1p_d  gnd  gnd  cap_rfcmim w=20u l=20u
Lcb1n  cb1_n   cb1n_s  {lstrap}
Rcb1n  cb1n_s  cb1n_b  {rstrap}
Xcb1na cb1n_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1nb cb1n_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1nc cb1n_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1nd cb1n_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1ne cb1n_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1nf cb1n_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1ng cb1n_b  gnd  gnd  cap_rfcmim w=10u l=10u
Xcb1nh cb1n_b  gnd  gnd  cap_rfcmim w=10u l=10u
XRd1n  cb1n_b  cb1n_d  gnd  rppd w={wdamp} l=0.5u b=0
Xcd1na cb1n_d  gnd  gnd  cap_rfcmim w=20u l=20u
Xcd1nb cb1n_d  gnd  gnd  cap_rfcmim w=20u l=20u

* emitter returns
Le1p   emit1_p e1p_r   {lemit}
Re1p   e1p_r   gnd     {remit}
Le1n   emit1_n e1n_r   {lemit}
Re1n   e1n_r   gnd     {remit}

* ----------------------------------------------------------------------------
* Interstage transformer
* ----------------------------------------------------------------------------
X2 drv_out_p drv_out_n tap2 x2_p x2_n bias2 gnd xfmr
+ lp={lp2_60*tune2*lscale*(fitted ? x2_lpr : 1)} ls={ls2_60*tune2*lscale*(fitted ? x2_lsr : 1)}
+ k={fitted ? x2_k : 0.74} khp={fitted ? x2_khp : 0.2} khs={fitted ? x2_khs : 0.2} kcm={fitted ? x2_kcm : 0}
+ rdcp={fitted ? x2_rdcp : rdc2p} rdcs={fitted ? x2_rdcs : rdc2s}
+ cww={fitted ? x2_cww : 15e-15} csubp={fitted ? x2_csubp : 4e-15} csubs={fitted ? x2_csubs : 8e-15}

* damped tap bypass and supply feed
XRt2   tap2    tap2_d  gnd  rppd w=30u l=0.5u b=0
Xct2a  tap2_d  gnd  gnd  cap_rfcmim w=20u l=20u
Xct2b  tap2_d  gnd  gnd  cap_rfcmim w=20u l=20u
Xct2c  tap2_d  gnd  gnd  cap_rfcmim w=20u l=20u
Xct2d  tap2_d  gnd  gnd  cap_rfcmim w=20u l=20u
Lf2    tap2    tap2_f  {lfeed}
Rf2    tap2_f  vcc     {rfeed}

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
Vhb2 iref2 hb2 0
Xout out_col_p out_col_n out_in_p out_in_n bias2 cb2_p cb2_n emit2_p emit2_n
+ iref2 hb2 vcc gnd en output_core

* drawn leads from the X2 secondary and to the X3 primary
Lip    x2_p     ip_r     {p_in_trunk_l}
Rip    ip_r     out_in_p {p_in_trunk_r}
Lin    x2_n     in_r     {n_in_trunk_l}
Rin    in_r     out_in_n {n_in_trunk_r}
Lop    out_col_p op_r    {p_out_trunk_l}
Rop    op_r     x3_p     {p_out_trunk_r}
Lon    out_col_n on_r    {n_out_trunk_l}
Ron    on_r     x3_n     {n_out_trunk_r}

* emitter returns
Le2p   emit2_p e2p_r   {lemit}
Re2p   e2p_r   gnd     {remit}
Le2n   emit2_n e2n_r   {lemit}
Re2n   e2n_r   gnd     {remit}

* ----------------------------------------------------------------------------
* Output transformer
* ----------------------------------------------------------------------------
X3 x3_p x3_n tap3 out_p out_n gnd gnd xfmr
+ lp={lp3_60*tune3*lscale*(fitted ? x3_lpr : 1)} ls={ls3_60*tune3*lscale*(fitted ? x3_lsr : 1)}
+ k={fitted ? x3_k : 0.74} khp={fitted ? x3_khp : 0.2} khs={fitted ? x3_khs : 0.2} kcm={fitted ? x3_kcm : 0}
+ rdcp={fitted ? x3_rdcp : rdc3p} rdcs={fitted ? x3_rdcs : rdc3s}
+ cww={fitted ? x3_cww : 20e-15} csubp={fitted ? x3_csubp : 4e-15} csubs={fitted ? x3_csubs : 10e-15}

* damped tap bypass and supply feed
XRt3   tap3    tap3_d  gnd  rppd w=30u l=0.5u b=0
Xct3a  tap3_d  gnd  gnd  cap_rfcmim w=20u l=20u
Xct3b  tap3_d  gnd  gnd  cap_rfcmim w=20u l=20u
Xct3c  tap3_d  gnd  gnd  cap_rfcmim w=20u l=20u
Xct3d  tap3_d  gnd  gnd  cap_rfcmim w=20u l=20u
Lf3    tap3    tap3_f  {lfeed}
Rf3    tap3_f  vcc     {rfeed}
.ends krivane
