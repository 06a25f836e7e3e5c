* records_amam.sp  the PA model through 30 levels of 60 GHz drive

* ----------------------------------------------------------------------------
* Thirty levels of available power from pstart in steps of pstep
* ----------------------------------------------------------------------------
.param t0     = 0.5n
.param lvl    = 0.5n
.param pstart = -25
.param pstep  = 1
.param count  = 30
.param fc     = 60g
.param tstop  = {t0 + count*lvl}

* EMF amplitude a side for an available power (dBm) into 100 ohm
benv  env   0     v = time < {t0} ? 0 :
+ sqrt(0.2*pow(10, ({pstart} + {pstep}*min(floor((time - {t0})/{lvl}), {count} - 1))/10))
bsp   es_p  0     v = v(env)*sin(6.283185307179586*{fc}*(time - {t0}))
bsn   es_n  0     v = -v(env)*sin(6.283185307179586*{fc}*(time - {t0}))
rsp   es_p  in_p  50
rsn   es_n  in_n  50

* ----------------------------------------------------------------------------
* Model and loads
* ----------------------------------------------------------------------------
npa   in_p in_n out_p out_n krivane_model
rlp   out_p 0     50
rln   out_n 0     50

.tran 0.25p {tstop} 0 0.25p

.control
set wr_vecnames
set wr_singlescale
run
wrdata amam.txt es_p es_n out_p out_n
.endc
.end
