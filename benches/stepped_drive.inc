* ============================================================================
* stepped_drive.inc  stepped 60 GHz differential drive behind 50 ohm
* ============================================================================
*
* Shared by the pcomp bench and the model bench, so the transistor PA and its
* model see the same levels. A bench changes the levels by .param lines after
* this include.

* ----------------------------------------------------------------------------
* Ten levels of available power, each held for lvl after a ramp of rmp. The
* first level lies 9 dB below the second, so it stays linear at fast_cold,
* and the rest rise from pav1 in steps of pstep. The top level is held for
* hold more, so the spur record beside the carrier resolves 0.5 GHz.
.param t0     = 1n
.param lvl    = 1.5n
.param rmp    = 50p
.param hold   = 8n
.param pfirst = -30
.param pav1   = -21
.param pstep  = 3
.param fc     = 60g

* EMF amplitude a side for an available power (dBm) into 100 ohm
.param a0 = {sqrt(0.2*10**(pfirst/10))}
.param a1 = {sqrt(0.2*10**((pav1 + 0*pstep)/10))}
.param a2 = {sqrt(0.2*10**((pav1 + 1*pstep)/10))}
.param a3 = {sqrt(0.2*10**((pav1 + 2*pstep)/10))}
.param a4 = {sqrt(0.2*10**((pav1 + 3*pstep)/10))}
.param a5 = {sqrt(0.2*10**((pav1 + 4*pstep)/10))}
.param a6 = {sqrt(0.2*10**((pav1 + 5*pstep)/10))}
.param a7 = {sqrt(0.2*10**((pav1 + 6*pstep)/10))}
.param a8 = {sqrt(0.2*10**((pav1 + 7*pstep)/10))}
.param a9 = {sqrt(0.2*10**((pav1 + 8*pstep)/10))}
.param tstop = {t0 + 10*lvl + hold}

venv  env   0  pwl(0 0 {t0} 0
+                  {t0 + 0*lvl + rmp} {a0}  {t0 + 1*lvl} {a0}
+                  {t0 + 1*lvl + rmp} {a1}  {t0 + 2*lvl} {a1}
+                  {t0 + 2*lvl + rmp} {a2}  {t0 + 3*lvl} {a2}
+                  {t0 + 3*lvl + rmp} {a3}  {t0 + 4*lvl} {a3}
+                  {t0 + 4*lvl + rmp} {a4}  {t0 + 5*lvl} {a4}
+                  {t0 + 5*lvl + rmp} {a5}  {t0 + 6*lvl} {a5}
+                  {t0 + 6*lvl + rmp} {a6}  {t0 + 7*lvl} {a6}
+                  {t0 + 7*lvl + rmp} {a7}  {t0 + 8*lvl} {a7}
+                  {t0 + 8*lvl + rmp} {a8}  {t0 + 9*lvl} {a8}
+                  {t0 + 9*lvl + rmp} {a9}  {tstop} {a9})

bsp   es_p  0     v = v(env)*sin(6.283185307179586*{fc}*(time - {t0}))
bsn   es_n  0     v = -v(env)*sin(6.283185307179586*{fc}*(time - {t0}))
rsp   es_p  in_p  50
rsn   es_n  in_n  50

