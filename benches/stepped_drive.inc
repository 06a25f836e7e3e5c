* ============================================================================
* stepped_drive.inc  stepped 60 GHz differential drive behind 50 ohm
* ============================================================================
*
* Shared by the pcomp bench and the model bench, so the transistor PA and its
* model see the same levels. A bench changes the levels by .param lines after
* this include.

* ----------------------------------------------------------------------------
* Twelve levels of available power p0 to p11 (dBm), each held for lvl after a
* ramp of rmp. The first level stays linear at fast_cold. The levels from -9
* to +3 dBm are 1.5 dB apart, so P1dB and the input rating are never
* interpolated across more than 1.5 dB there. The top level is held for hold
* more, so the spur record beside the carrier resolves 0.5 GHz.
.param t0     = 1n
.param lvl    = 1.5n
.param rmp    = 50p
.param hold   = 8n
.param fc     = 60g
.param p0  = -30    p1  = -15    p2  = -12    p3  = -10.5
.param p4  = -9     p5  = -7.5   p6  = -6     p7  = -4.5
.param p8  = -3     p9  = -1.5   p10 = 0      p11 = 3

* EMF amplitude a side for an available power (dBm) into 100 ohm
.param a0  = {sqrt(0.2*10**(p0/10))}
.param a1  = {sqrt(0.2*10**(p1/10))}
.param a2  = {sqrt(0.2*10**(p2/10))}
.param a3  = {sqrt(0.2*10**(p3/10))}
.param a4  = {sqrt(0.2*10**(p4/10))}
.param a5  = {sqrt(0.2*10**(p5/10))}
.param a6  = {sqrt(0.2*10**(p6/10))}
.param a7  = {sqrt(0.2*10**(p7/10))}
.param a8  = {sqrt(0.2*10**(p8/10))}
.param a9  = {sqrt(0.2*10**(p9/10))}
.param a10 = {sqrt(0.2*10**(p10/10))}
.param a11 = {sqrt(0.2*10**(p11/10))}
.param tstop = {t0 + 12*lvl + hold}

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
+                  {t0 + 9*lvl + rmp} {a9}  {t0 + 10*lvl} {a9}
+                  {t0 + 10*lvl + rmp} {a10}  {t0 + 11*lvl} {a10}
+                  {t0 + 11*lvl + rmp} {a11}  {tstop} {a11})

bsp   es_p  0     v = v(env)*sin(6.283185307179586*{fc}*(time - {t0}))
bsn   es_n  0     v = -v(env)*sin(6.283185307179586*{fc}*(time - {t0}))
rsp   es_p  in_p  50
rsn   es_n  in_n  50

