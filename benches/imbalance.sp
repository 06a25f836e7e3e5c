* imbalance.sp  output balance at 60 GHz and quiescent power per sample
.include spice/xfmr.spice
.include spice/krivane.spice

* ----------------------------------------------------------------------------
* Supply, references and enable
* ----------------------------------------------------------------------------
vsup  vsup  0      {vdd}
lsup  vsup  vf     200p
rsup  vf    vs     0.5
vcc   vs    vcc_pa 0
vr1   vsup  r1s    0
ir1   r1s   iref1  {iref_driver}
vr2   vsup  r2s    0
ir2   r2s   iref2  {iref_output}
ven   enl   0      {vlogic}
ren   enl   en     500

* ----------------------------------------------------------------------------
* Differential drive behind 50 ohm a side, 50 ohm loads
* ----------------------------------------------------------------------------
vsp   es_p  0      dc 0 ac 1
vsn   es_n  0      dc 0 ac 1 180
rsp   es_p  in_p   50
rsn   es_n  in_n   50
rlp   out_p 0      50
rln   out_n 0      50
xpa   in_p in_n out_p out_n vcc_pa 0 iref1 iref2 en krivane

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The AC run comes first, from its own operating point. One solved after the
* transient lands elsewhere inside the solver's tolerance (0.1 % of the output
* stage current), which moved amp_db by a few thousandths of a dB.
*
* The transient has no drive (the sources carry AC only) and starts from the
* settled bias, so a 10 ps step serves for the supply current. It is not a
* stability check, which the idle bench makes at 0.25 ps.
.control
set wr_vecnames
set wr_singlescale
save vcc_pa vcc#branch vr1#branch vr2#branch l.xpa.lf3#branch out_p out_n
ac lin 21 55g 65g
wrdata imb.txt out_p out_n

tran 10p 4n 0 10p

* quiescent supply and the output stage current through its own tap feed
let vcc    = v(vcc_pa)
let icc    = i(vcc)
let iref1  = i(vr1)
let iref2  = i(vr2)
let iq_out = -l.xpa.lf3#branch
wrdata imb_idle.txt vcc icc iref1 iref2 iq_out
.endc
.end
