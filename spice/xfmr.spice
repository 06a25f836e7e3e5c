* ============================================================================
* xfmr.spice  lumped centre-tapped transformer, k 0.74, Q 10
* ============================================================================
*
* Each winding is split at its centre tap into two half-windings. The halves of
* the primary couple by khp and those of the secondary by khs. Each primary
* half couples to the secondary half beside it by kx + kd/2 and to the other by
* kx - kd/2, so the differential coupling is exactly k at f0 and the coupling
* between the windings' common modes, fed from their taps, is kcm. The lumped
* form has kcm = 0; a broadside pair has a large kcm, which the drawn windings'
* model gives.
*
* lp and ls are the end-to-end differential inductances at f0. The winding loss
* is a DC resistance (top-metal estimate, rdcp and rdcs end to end) plus a
* skin-effect branch (rskin across lskin) whose corner sits at f0, sized so the
* differential Q of each winding is q at f0.

.subckt xfmr p_p p_n p_ct s_p s_n s_ct gnd
+ lp=200p ls=100p k=0.74 q=10 f0=60g khp=0.2 khs=0.2 kcm=0
+ rdcp=0.4 rdcs=0.3 cww=20f csubp=5f csubs=2f

* skin branches
.param w0     = {6.283185307*f0}
.param rskp   = {w0*lp/q - rdcp}
.param rsks   = {w0*ls/q - rdcs}
.param lskp   = {rskp/w0}
.param lsks   = {rsks/w0}

* coupled half-windings
.param lcp    = {(lp - lskp)/(2*(1+khp))}
.param lcs    = {(ls - lsks)/(2*(1+khs))}
.param kx     = {k*sqrt(lp*ls)/(4*sqrt(lcp*lcs))}
.param kd     = {kcm*sqrt((1-khp)*(1-khs))}

* primary, p_p to p_ct and p_ct to p_n
Lpa  p_p   pa1   {lcp}
Rpa  pa1   pa2   {rdcp/2}
Rkpa pa2   p_ct  {rskp}
Lkpa pa2   p_ct  {lskp}
Lpb  p_ct  pb1   {lcp}
Rpb  pb1   pb2   {rdcp/2}
Rkpb pb2   p_n   {rskp}
Lkpb pb2   p_n   {lskp}

* secondary, s_p to s_ct and s_ct to s_n
Lsa  s_p   sa1   {lcs}
Rsa  sa1   sa2   {rdcs/2}
Rksa sa2   s_ct  {rsks}
Lksa sa2   s_ct  {lsks}
Lsb  s_ct  sb1   {lcs}
Rsb  sb1   sb2   {rdcs/2}
Rksb sb2   s_n   {rsks}
Lksb sb2   s_n   {lsks}

* coupling
Kpp  Lpa Lpb {khp}
Kss  Lsa Lsb {khs}
Kaa  Lpa Lsa {kx + kd/2}
Kab  Lpa Lsb {kx - kd/2}
Kba  Lpb Lsa {kx - kd/2}
Kbb  Lpb Lsb {kx + kd/2}

* interwinding capacitance estimate
Cwa  p_p   s_p   {cww/4}
Cwc  p_ct  s_ct  {cww/2}
Cwb  p_n   s_n   {cww/4}

* substrate capacitance estimate
Cspa p_p   gnd   {csubp/4}
Cspc p_ct  gnd   {csubp/2}
Cspb p_n   gnd   {csubp/4}
Cssa s_p   gnd   {csubs/4}
Cssc s_ct  gnd   {csubs/2}
Cssb s_n   gnd   {csubs/4}
.ends xfmr
