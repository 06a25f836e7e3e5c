* pcomp.sp  stepped-amplitude 60 GHz drive for P1dB and PAE
.include spice/xfmr.spice
.include spice/krivane.spice

* ----------------------------------------------------------------------------
* Supply, bias and enable
* ----------------------------------------------------------------------------
vsup  vsup  0       {vdd}
lsup  vsup  vf      200p
rsup  vf    vs      0.5
vcc   vs    vcc_pa  0
vr1   vsup  r1      0
ir1   r1    iref1   {iref_driver}
vr2   vsup  r2      0
ir2   r2    iref2   {iref_output}

* en is high in the operating point, so the bias loops and the device
* temperatures start settled. The undriven stretch before t0 shows it.
ven   enl   0       {vlogic}
ren   enl   en      500

* ----------------------------------------------------------------------------
* Stepped drive, es_p and es_n behind 50 ohm into in_p and in_n
* ----------------------------------------------------------------------------
.include benches/stepped_drive.inc

* ----------------------------------------------------------------------------
* PA and loads
* ----------------------------------------------------------------------------
.param xfmr_fitted = 0
rlp   out_p 0     50
rln   out_n 0     50
xpa   in_p in_n out_p out_n vcc_pa 0 iref1 iref2 en krivane fitted={xfmr_fitted}

* KLU runs this deck about four times faster than the default sparse solver
.option klu
.tran 0.25p {tstop} 0 0.25p

.control
set wr_vecnames
set wr_singlescale

* ports, supply and references
save es_p es_n out_p out_n vcc_pa vcc#branch vr1#branch vr2#branch

* driver and output-stage nodes for swing and stress
save xpa.drv_in_p xpa.drv_in_n xpa.xdrv.ex_p xpa.xdrv.ex_n
save xpa.xdrv.mid_p xpa.xdrv.mid_n xpa.drv_out_p xpa.drv_out_n
save xpa.out_in_p xpa.out_in_n xpa.out_col_p xpa.out_col_n
save xpa.xout.ex_p1 xpa.xout.ex_p2 xpa.xout.ex_p3
save xpa.xout.ex_n1 xpa.xout.ex_n2 xpa.xout.ex_n3
save xpa.xout.mid_p1 xpa.xout.mid_p2 xpa.xout.mid_p3
save xpa.xout.mid_n1 xpa.xout.mid_n2 xpa.xout.mid_n3
save xpa.cb1_p xpa.cb1_n xpa.cb2_p xpa.cb2_n xpa.tap3

* collector feeds and output collector currents
save l.xpa.lf2#branch l.xpa.lf3#branch
save @q.xpa.xout.xqcp1.qnpn13g2[ic] @q.xpa.xout.xqcp2.qnpn13g2[ic] @q.xpa.xout.xqcp3.qnpn13g2[ic]
save @q.xpa.xout.xqcn1.qnpn13g2[ic] @q.xpa.xout.xqcn2.qnpn13g2[ic] @q.xpa.xout.xqcn3.qnpn13g2[ic]

* driver cascode-base straps and cascode base currents
save l.xpa.lcb1p#branch l.xpa.lcb1n#branch
save @q.xpa.xdrv.xq3.qnpn13g2[ib] @q.xpa.xdrv.xq4.qnpn13g2[ib]
save @q.xpa.xout.xqcp1.qnpn13g2[ib] @q.xpa.xout.xqcp2.qnpn13g2[ib] @q.xpa.xout.xqcp3.qnpn13g2[ib]
save @q.xpa.xout.xqcn1.qnpn13g2[ib] @q.xpa.xout.xqcn2.qnpn13g2[ib] @q.xpa.xout.xqcn3.qnpn13g2[ib]

* ----------------------------------------------------------------------------
* Stress probes, the vectors of the stress table in meas/pcomp.py (STRESS)
* ----------------------------------------------------------------------------
* Every base current and net of that table that the deck does not write
* under a name of its own, grouped by class. A device renamed there is renamed
* here, and the post fails on a class whose vectors are missing.
set stress = (
+ @q.xpa.xdrv.xq1.qnpn13g2[ib] @q.xpa.xdrv.xq2.qnpn13g2[ib]
+ @q.xpa.xdrv.xq3.qnpn13g2[ib] @q.xpa.xdrv.xq4.qnpn13g2[ib]
+ @q.xpa.xout.xqlp1.qnpn13g2[ib] @q.xpa.xout.xqlp2.qnpn13g2[ib] @q.xpa.xout.xqlp3.qnpn13g2[ib]
+ @q.xpa.xout.xqln1.qnpn13g2[ib] @q.xpa.xout.xqln2.qnpn13g2[ib] @q.xpa.xout.xqln3.qnpn13g2[ib]
+ @q.xpa.xout.xqcp1.qnpn13g2[ib] @q.xpa.xout.xqcp2.qnpn13g2[ib] @q.xpa.xout.xqcp3.qnpn13g2[ib]
+ @q.xpa.xout.xqcn1.qnpn13g2[ib] @q.xpa.xout.xqcn2.qnpn13g2[ib] @q.xpa.xout.xqcn3.qnpn13g2[ib]
+ @q.xpa.xdrv.xqref.qnpn13g2[ib] xpa.xdrv.ref_c xpa.bias1 xpa.xdrv.ref_ex
+ @q.xpa.xdrv.xqhlp.qnpn13g2[ib] xpa.xdrv.hlp_c xpa.hb1
+ @q.xpa.xdrv.xqbld.qnpn13g2[ib] xpa.xdrv.bleed
+ @q.xpa.xdrv.xqst1.qnpn13g2[ib] @q.xpa.xdrv.xqst2.qnpn13g2[ib] @q.xpa.xdrv.xqst3.qnpn13g2[ib]
+ xpa.xdrv.cb_mul xpa.xdrv.cb_s1 xpa.xdrv.cb_s2
+ @q.xpa.xdrv.xqfol.qnpn13g2[ib] xpa.xdrv.cb_ref xpa.xdrv.cb_dc
+ xpa.xdrv.en_b en
+ @q.xpa.xout.xqref.qnpn13g2[ib] xpa.xout.ref_c xpa.bias2 xpa.xout.ref_ex
+ @q.xpa.xout.xqhlp.qnpn13g2[ib] xpa.xout.hlp_c xpa.hb2
+ @q.xpa.xout.xqbld.qnpn13g2[ib] xpa.xout.bleed
+ @q.xpa.xout.xqst1.qnpn13g2[ib] @q.xpa.xout.xqst2.qnpn13g2[ib] @q.xpa.xout.xqst3.qnpn13g2[ib]
+ xpa.xout.cb_mul xpa.xout.cb_s1 xpa.xout.cb_s2
+ @q.xpa.xout.xqfol.qnpn13g2[ib] xpa.xout.cb_ref xpa.xout.cb_dc
+ xpa.xout.en_b
+ )
save $stress

run

let icc   = i(vcc)
let vcc   = v(vcc_pa)
let iref1 = i(vr1)
let iref2 = i(vr2)

let drv_base_p = v(xpa.drv_in_p)
let drv_base_n = v(xpa.drv_in_n)
let drv_ex_p   = v(xpa.xdrv.ex_p)
let drv_ex_n   = v(xpa.xdrv.ex_n)
let drv_mid_p  = v(xpa.xdrv.mid_p)
let drv_mid_n  = v(xpa.xdrv.mid_n)
let drv_col_p  = v(xpa.drv_out_p)
let drv_col_n  = v(xpa.drv_out_n)
let out_base_p = v(xpa.out_in_p)
let out_base_n = v(xpa.out_in_n)
let out_col_p  = v(xpa.out_col_p)
let out_col_n  = v(xpa.out_col_n)
let out_ex_p1  = v(xpa.xout.ex_p1)
let out_ex_p2  = v(xpa.xout.ex_p2)
let out_ex_p3  = v(xpa.xout.ex_p3)
let out_ex_n1  = v(xpa.xout.ex_n1)
let out_ex_n2  = v(xpa.xout.ex_n2)
let out_ex_n3  = v(xpa.xout.ex_n3)
let out_mid_p1 = v(xpa.xout.mid_p1)
let out_mid_p2 = v(xpa.xout.mid_p2)
let out_mid_p3 = v(xpa.xout.mid_p3)
let out_mid_n1 = v(xpa.xout.mid_n1)
let out_mid_n2 = v(xpa.xout.mid_n2)
let out_mid_n3 = v(xpa.xout.mid_n3)
let cb1_p      = v(xpa.cb1_p)
let cb1_n      = v(xpa.cb1_n)
let cb2_p      = v(xpa.cb2_p)
let cb2_n      = v(xpa.cb2_n)
let tap3       = v(xpa.tap3)

* each feed inductor runs from its tap towards vcc
let i_out  = -l.xpa.lf3#branch
let i_drv  = -l.xpa.lf2#branch
let icol_p = @q.xpa.xout.xqcp1.qnpn13g2[ic] + @q.xpa.xout.xqcp2.qnpn13g2[ic] + @q.xpa.xout.xqcp3.qnpn13g2[ic]
let icol_n = @q.xpa.xout.xqcn1.qnpn13g2[ic] + @q.xpa.xout.xqcn2.qnpn13g2[ic] + @q.xpa.xout.xqcn3.qnpn13g2[ic]

* Each driver strap current runs from a cascode base towards its bypass. The
* output stage's bypasses are inside its core. The base current of a half is
* the sum over its cascode devices. Both are in uA.
let avg_istrap_cb1p_ua = 1e6*l.xpa.lcb1p#branch
let avg_istrap_cb1n_ua = 1e6*l.xpa.lcb1n#branch
let avg_ib_cb1p_ua = 1e6*@q.xpa.xdrv.xq3.qnpn13g2[ib]
let avg_ib_cb1n_ua = 1e6*@q.xpa.xdrv.xq4.qnpn13g2[ib]
let avg_ib_cb2p_ua = 1e6*(@q.xpa.xout.xqcp1.qnpn13g2[ib] + @q.xpa.xout.xqcp2.qnpn13g2[ib] + @q.xpa.xout.xqcp3.qnpn13g2[ib])
let avg_ib_cb2n_ua = 1e6*(@q.xpa.xout.xqcn1.qnpn13g2[ib] + @q.xpa.xout.xqcn2.qnpn13g2[ib] + @q.xpa.xout.xqcn3.qnpn13g2[ib])

wrdata pcomp.txt es_p es_n out_p out_n vcc icc iref1 iref2
+ drv_base_p drv_base_n drv_ex_p drv_ex_n drv_mid_p drv_mid_n drv_col_p drv_col_n
+ out_base_p out_base_n out_col_p out_col_n
+ out_ex_p1 out_ex_p2 out_ex_p3 out_ex_n1 out_ex_n2 out_ex_n3
+ out_mid_p1 out_mid_p2 out_mid_p3 out_mid_n1 out_mid_n2 out_mid_n3
+ cb1_p cb1_n cb2_p cb2_n tap3 i_out i_drv icol_p icol_n
+ avg_istrap_cb1p_ua avg_istrap_cb1n_ua
+ avg_ib_cb1p_ua avg_ib_cb1n_ua avg_ib_cb2p_ua avg_ib_cb2n_ua $stress
.endc
.end
