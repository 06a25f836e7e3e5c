* function.sp  transient gain and spurs at 60 GHz, -20 dBm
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
ven   enl   0      pulse(0 {vlogic} 1n 100p 100p 1u 2u)
ren   enl   en     500

* ----------------------------------------------------------------------------
* Drive, -20 dBm available from 100 ohm, on at 27 ns
* ----------------------------------------------------------------------------
* The drive starts 13 ns before the end, so both gain windows and the spur
* record lie on steady drive.
.param amp   = 44.72m
.param t_rf  = 27n
.param t_end = 40n
vsp   es_p  0      sin(0 {amp} 60g {t_rf})
vsn   es_n  0      sin(0 {-amp} 60g {t_rf})
rsp   es_p  in_p   50
rsn   es_n  in_n   50
rlp   out_p 0      50
rln   out_n 0      50
xpa   in_p in_n out_p out_n vcc_pa 0 iref1 iref2 en krivane

.control
set wr_vecnames
set wr_singlescale
save es_p es_n out_p out_n xpa.out_col_p xpa.out_col_n
tran 0.5p 40n 26.5n 0.5p
let col_p = v(xpa.out_col_p)
let col_n = v(xpa.out_col_n)
wrdata function.txt es_p es_n out_p out_n col_p col_n
.endc
.end
