* imbalance.sp  output amplitude and phase balance at 60 GHz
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

.control
set wr_vecnames
set wr_singlescale
op

* output stage idle current through its own tap feed
let iq_out_ma = -1000 * l.xpa.lf3#branch
print iq_out_ma

ac lin 21 55g 65g
wrdata imb.txt out_p out_n
.endc
.end
