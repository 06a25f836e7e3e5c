* enable.sp  supply and stage currents as en rises and falls
.include spice/xfmr.spice
.include spice/krivane.spice

* ----------------------------------------------------------------------------
* Source inductance that the supply sweep outside CI moves
* ----------------------------------------------------------------------------
.param supply_l = 200p

* ----------------------------------------------------------------------------
* Supplies, references and enable
* ----------------------------------------------------------------------------
vsup   vsup   0       {vdd}
lsup   vsup   vf      {supply_l}
rsup   vf     vs      0.5
vcc    vs     vcc_pa  0
ir1    vsup   iref1   {iref_driver}
ir2    vsup   iref2   {iref_output}

* en rises at 50 ns and falls at 300 ns, and the post step is given both times
ven    enl    0       pulse(0 {vlogic} 50n 100p 100p 250n 1u)
ren    enl    en      500

* ----------------------------------------------------------------------------
* PA with no drive
* ----------------------------------------------------------------------------
rsp    in_p   0       50
rsn    in_n   0       50
rlp    out_p  0       50
rln    out_n  0       50
xpa    in_p in_n out_p out_n vcc_pa 0 iref1 iref2 en krivane

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* Each stage's current is the sum of its two emitter returns. A 0.2 ns
* maximum step reads the overshoot within 0.05 % of a 20 ps run, because the
* overshoot is a thermal tail of about 13 ns. Breakpoints keep the steps short
* at the en edges.
.control
set wr_vecnames
set wr_singlescale
save en vcc#branch l.xpa.le1p#branch l.xpa.le1n#branch l.xpa.le2p#branch l.xpa.le2n#branch
tran 50p 400n 0 0.2n
let icc = i(vcc)
let ic1 = i(l.xpa.le1p) + i(l.xpa.le1n)
let ic2 = i(l.xpa.le2p) + i(l.xpa.le2n)
wrdata enable.txt en icc ic1 ic2
.endc
.end
