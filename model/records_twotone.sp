* records_twotone.sp  the PA model under two tones 400 MHz apart

* ----------------------------------------------------------------------------
* Eight levels of available power a tone, from pstart in steps of pstep
* ----------------------------------------------------------------------------
* Each level settles for 0.5 ns and is then read over 5 ns, which holds whole
* periods of both tones and of both third-order products.
.param t0     = 0.5n
.param lvl    = 5.5n
.param pstart = -35
.param pstep  = 4
.param count  = 8
.param f1     = 59.8g
.param f2     = 60.2g
.param tstop  = {t0 + count*lvl}

benv  env   0     v = time < {t0} ? 0 :
+ sqrt(0.2*pow(10, ({pstart} + {pstep}*min(floor((time - {t0})/{lvl}), {count} - 1))/10))
bsp   es_p  0     v = v(env)*(sin(6.283185307179586*{f1}*time) + sin(6.283185307179586*{f2}*time))
bsn   es_n  0     v = -v(env)*(sin(6.283185307179586*{f1}*time) + sin(6.283185307179586*{f2}*time))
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
wrdata twotone.txt es_p es_n out_p out_n
.endc
.end
