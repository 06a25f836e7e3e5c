* idle.sp  quiescent supply power and ring-down after current kicks
.include spice/xfmr.spice
.include spice/krivane.spice

* ----------------------------------------------------------------------------
* Estimates that the runs outside CI sweep, at the top's values by default
* ----------------------------------------------------------------------------
.param supply_l      = 200p
.param strap_l       = 5p
.param return_l      = 10p
.param return_r      = 0.3
.param feed_l        = 50p
.param winding_scale = 1
.param xfmr_fitted   = 0

* ----------------------------------------------------------------------------
* Supply, references and enable
* ----------------------------------------------------------------------------
vsup  vsup  0      {vdd}
lsup  vsup  vf     {supply_l}
rsup  vf    vs     0.5
vcc   vs    vcc_pa 0
vr1   vsup  r1s    0
ir1   r1s   iref1  {iref_driver}
vr2   vsup  r2s    0
ir2   r2s   iref2  {iref_output}
ven   enl   0      {vlogic}
ren   enl   en     500

* ----------------------------------------------------------------------------
* PA with its ports terminated, no drive
* ----------------------------------------------------------------------------
rsp   in_p  0  50
rsn   in_n  0  50
rlp   out_p 0  50
rln   out_n 0  50
xpa   in_p in_n out_p out_n vcc_pa 0 iref1 iref2 en krivane
+ lstrap={strap_l} lemit={return_l} remit={return_r} lfeed={feed_l} lscale={winding_scale}
+ fitted={xfmr_fitted}

* ----------------------------------------------------------------------------
* Current kicks, 0.25 fC each, 3.5 ns apart
* ----------------------------------------------------------------------------
* A trapezoid of 125 uA with 1 ps edges and 1 ps flat top carries 0.25 fC,
* which moves a base by a few millivolts and keeps the kick small-signal.
.param ikick = 125u
ikdi  0  xpa.drv_in_p  pulse(0 {ikick} 4n   1p 1p 1p 1)
ikoi  0  xpa.out_in_p  pulse(0 {ikick} 7.5n 1p 1p 1p 1)
ikc1  0  xpa.cb1_p     pulse(0 {ikick} 11n  1p 1p 1p 1)
ikc2  0  xpa.cb2_p     pulse(0 {ikick} 14.5n 1p 1p 1p 1)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The operating point is the settled bias, so the stretch before the first
* kick is short. ngspice holds one maximum step over the whole run, and 60 GHz
* ringing needs 0.25 ps to keep the numerical damping of gear integration
* below a Q of about 2000, so the settle stretch runs at the fine step too.
.control
set wr_vecnames
set wr_singlescale
save vcc_pa vcc#branch vr1#branch vr2#branch out_p out_n
+ xpa.drv_in_p xpa.drv_in_n xpa.out_in_p xpa.out_in_n
+ xpa.xdrv.mid_p xpa.xdrv.mid_n xpa.xout.mid_p1 xpa.xout.mid_n1
+ xpa.drv_out_p xpa.drv_out_n xpa.out_col_p xpa.out_col_n
+ xpa.cb1_p xpa.cb2_p
tran 1p 18n 0 0.25p

* supply
let vcc   = v(vcc_pa)
let icc   = i(vcc)
let iref1 = i(vr1)
let iref2 = i(vr2)

* kicked nodes
let k_drv_in_p = v(xpa.drv_in_p)
let k_out_in_p = v(xpa.out_in_p)
let k_cb1_p    = v(xpa.cb1_p)
let k_cb2_p    = v(xpa.cb2_p)

* differences and means of the p/n pairs
let r_drv_in_d  = v(xpa.drv_in_p) - v(xpa.drv_in_n)
let r_drv_in_c  = (v(xpa.drv_in_p) + v(xpa.drv_in_n)) / 2
let r_drv_mid_d = v(xpa.xdrv.mid_p) - v(xpa.xdrv.mid_n)
let r_drv_mid_c = (v(xpa.xdrv.mid_p) + v(xpa.xdrv.mid_n)) / 2
let r_drv_out_d = v(xpa.drv_out_p) - v(xpa.drv_out_n)
let r_drv_out_c = (v(xpa.drv_out_p) + v(xpa.drv_out_n)) / 2
let r_out_in_d  = v(xpa.out_in_p) - v(xpa.out_in_n)
let r_out_in_c  = (v(xpa.out_in_p) + v(xpa.out_in_n)) / 2
let r_out_mid_d = v(xpa.xout.mid_p1) - v(xpa.xout.mid_n1)
let r_out_mid_c = (v(xpa.xout.mid_p1) + v(xpa.xout.mid_n1)) / 2
let r_out_col_d = v(xpa.out_col_p) - v(xpa.out_col_n)
let r_out_col_c = (v(xpa.out_col_p) + v(xpa.out_col_n)) / 2
let r_out_d     = v(out_p) - v(out_n)
let r_out_c     = (v(out_p) + v(out_n)) / 2

wrdata idle.txt vcc icc iref1 iref2 k_drv_in_p k_out_in_p k_cb1_p k_cb2_p
+ r_drv_in_d r_drv_in_c r_drv_mid_d r_drv_mid_c r_drv_out_d r_drv_out_c
+ r_out_in_d r_out_in_c r_out_mid_d r_out_mid_c r_out_col_d r_out_col_c
+ r_out_d r_out_c
.endc
.end
