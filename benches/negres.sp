* negres.sp  real part looking into the cascode emitters of each stage
.include spice/xfmr.spice
.include spice/krivane.spice

* ----------------------------------------------------------------------------
* Supply, bias and enable
* ----------------------------------------------------------------------------
vsup  vsup  0      {vdd}
lsup  vsup  vf     200p
rsup  vf    vs     0.5
vcc   vs    vcc_pa 0
ir1   vsup  iref1  {iref_driver}
ir2   vsup  iref2  {iref_output}
ven   en    0      {vlogic}

* ----------------------------------------------------------------------------
* PA between 50 ohm ports, probes into the p-side cascode emitters
* ----------------------------------------------------------------------------
* The driver's strap is swept at the top level, with its damper in and out; a
* damper width of 0.5 um leaves about 400 ohm in the damper, which removes it.
* The output stage's bypasses are drawn inside its core, so it is probed once.
* Its three cells of a half are driven together, and the half's impedance is a
* third of the node voltage.
.param strap = 5p
.param damper = 75u
rsp   in_p  0      50
rsn   in_n  0      50
rlp   out_p 0      50
rln   out_n 0      50
xpa   in_p in_n out_p out_n vcc_pa 0 iref1 iref2 en krivane lstrap={strap} wdamp={damper}
iprb1 0 xpa.xdrv.mid_p  dc 0 ac 0
iprb2 0 xpa.xout.mid_p1 dc 0 ac 0
iprb3 0 xpa.xout.mid_p2 dc 0 ac 0
iprb4 0 xpa.xout.mid_p3 dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
alter iprb2 ac = 1
alter iprb3 ac = 1
alter iprb4 ac = 1
ac lin 300 1g 300g
let z = v(xpa.xout.mid_p1)/3
wrdata negres_out.txt z
alter iprb2 ac = 0
alter iprb3 ac = 0
alter iprb4 ac = 0
alterparam damper = 75u
foreach value 5p 10p 20p 30p
  alterparam strap = $value
  reset
  alter iprb1 ac = 1
  ac lin 300 1g 300g
  let z = v(xpa.xdrv.mid_p)
  wrdata negres_drv_{$value}_damped.txt z
end
alterparam damper = 0.5u
foreach value 5p 10p 20p 30p
  alterparam strap = $value
  reset
  alter iprb1 ac = 1
  ac lin 300 1g 300g
  let z = v(xpa.xdrv.mid_p)
  wrdata negres_drv_{$value}_undamped.txt z
end
.endc
.end
