* sparam.sp  four-port S-parameters, staggered and baseline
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
* Supplies and bias
* ----------------------------------------------------------------------------
* Each PA is fed through supply_l (200 pH) and 0.5 ohm, the source impedance
* that the vcc pin is specified against.
vsup  vsup  0      {vdd}
lsa   vsup  vfa    {supply_l}
rsa   vfa   vsa    0.5
vcca  vsa   vcc_pa 0
lsb   vsup  vfb    {supply_l}
rsb   vfb   vsb    0.5
vccb  vsb   vcc_bl 0
ir1a  vsup  iref1a {iref_driver}
ir2a  vsup  iref2a {iref_output}
ir1b  vsup  iref1b {iref_driver}
ir2b  vsup  iref2b {iref_output}
ven   enl   0      {vlogic}
ren   enl   en     500

* ----------------------------------------------------------------------------
* Staggered PA, ports 1 to 4 behind 50 ohm
* ----------------------------------------------------------------------------
va1  a1  0  dc 0 ac 0
va2  a2  0  dc 0 ac 0
va3  a3  0  dc 0 ac 0
va4  a4  0  dc 0 ac 0
ra1  a1  pa1  50
ra2  a2  pa2  50
ra3  a3  pa3  50
ra4  a4  pa4  50
xpa  pa1 pa2 pa3 pa4 vcc_pa 0 iref1a iref2a en krivane
+ lstrap={strap_l} lemit={return_l} remit={return_r} lfeed={feed_l} lscale={winding_scale} fitted={xfmr_fitted}

* ----------------------------------------------------------------------------
* Synchronously tuned baseline
* ----------------------------------------------------------------------------
vb1  b1  0  dc 0 ac 0
vb2  b2  0  dc 0 ac 0
vb3  b3  0  dc 0 ac 0
vb4  b4  0  dc 0 ac 0
rb1  b1  pb1  50
rb2  b2  pb2  50
rb3  b3  pb3  50
rb4  b4  pb4  50
xbl  pb1 pb2 pb3 pb4 vcc_bl 0 iref1b iref2b en krivane f1=60g f2=60g f3=60g
+ lstrap={strap_l} lemit={return_l} remit={return_r} lfeed={feed_l} lscale={winding_scale} fitted={xfmr_fitted}

* ----------------------------------------------------------------------------
* One port driven at a time, 2 V EMF so the incident wave is 1
* ----------------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
op
foreach port 1 2 3 4
  alter va$port ac = 2
  alter vb$port ac = 2
  ac lin 219 1g 110g
  let p1 = v(pa1)
  let p2 = v(pa2)
  let p3 = v(pa3)
  let p4 = v(pa4)
  wrdata sp{$port}.txt p1 p2 p3 p4
  let p1 = v(pb1)
  let p2 = v(pb2)
  let p3 = v(pb3)
  let p4 = v(pb4)
  wrdata bl{$port}.txt p1 p2 p3 p4
  alter va$port ac = 0
  alter vb$port ac = 0
end
.endc
.end
