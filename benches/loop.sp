* loop.sp  loop gain of the two beta-helper mirrors, Tian probe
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
ven    enl    0       {vlogic}
ren    enl    en      500

* ----------------------------------------------------------------------------
* PA and probe currents
* ----------------------------------------------------------------------------
* Each loop is broken at the top's 0 V source from the reference pin to the
* helper base (vhb1, vhb2). Its AC magnitude is the probe's series voltage,
* and the current source into the reference pin is the probe's shunt current.
rsp    in_p   0       50
rsn    in_n   0       50
rlp    out_p  0       50
rln    out_n  0       50
xpa    in_p in_n out_p out_n vcc_pa 0 iref1 iref2 en krivane
itian1 0      iref1   dc 0 ac 0
itian2 0      iref2   dc 0 ac 0

* ----------------------------------------------------------------------------
* Two runs a loop, voltage then current injection
* ----------------------------------------------------------------------------
* ngspice linearises the self-heating HBT with wrong thermal terms (one
* npn13G2 at 1 mA: output conductance +180 uS from a DC sweep and from a
* transient step, -105 uS from AC at 1 Hz and from .tf). Every HBT's thermal
* capacitance is therefore raised to 1 F, which leaves the heated operating
* point as it is and makes the AC about it isothermal. That equals the true
* response above about 100 MHz, where the loops cross. An HBT added to a block
* must be added to the lists below, and a name that no longer exists stops
* the run.
.control
set wr_vecnames
set wr_singlescale
save iref1 iref2 v.xpa.vhb1#branch v.xpa.vhb2#branch

foreach device xq1 xq2 xq3 xq4 xqref xqhlp xqbld xqst1 xqst2 xqst3 xqfol
  altermod xpa.xdrv.$device:npn13g2_nx_vbic cth = 1
end
foreach device xqlp1 xqlp2 xqlp3 xqcp1 xqcp2 xqcp3 xqln1 xqln2 xqln3 xqcn1 xqcn2 xqcn3 xqref xqhlp xqbld xqst1 xqst2 xqst3 xqfol
  altermod xpa.xout.$device:npn13g2_nx_vbic cth = 1
end

* the other loop's source stays at zero, a short, so each loop is broken alone
alter @v.xpa.vhb1[acmag] = 1
ac dec 100 1k 100g
let vret = v(iref1)
wrdata loop1_v.txt vret
alter @v.xpa.vhb1[acmag] = 0
alter itian1 ac = 1
ac dec 100 1k 100g
let iprobe = i(v.xpa.vhb1)
wrdata loop1_i.txt iprobe
alter itian1 ac = 0

alter @v.xpa.vhb2[acmag] = 1
ac dec 100 1k 100g
let vret = v(iref2)
wrdata loop2_v.txt vret
alter @v.xpa.vhb2[acmag] = 0
alter itian2 ac = 1
ac dec 100 1k 100g
let iprobe = i(v.xpa.vhb2)
wrdata loop2_i.txt iprobe
.endc
.end
