* ============================================================================
* xfmr_windings.spice  drawn windings X1, X2 and X3 as fitted subcircuits
* ============================================================================
*
* Each drawn winding pair takes the lumped form with the values that the
* quasi-static model gives for its geometry, at the tuned inductance of its
* place in the PA. gnd is the substrate under the windings.

.include xfmr.spice
.include xfmr_fitted.spice

.subckt xfmr_x1 p_p p_n p_ct s_p s_n s_ct gnd
X0 p_p p_n p_ct s_p s_n s_ct gnd xfmr
+ lp={458.5p*x1_lpr} ls={458.5p*x1_lsr} k={x1_k} khp={x1_khp} khs={x1_khs} kcm={x1_kcm}
+ rdcp={x1_rdcp} rdcs={x1_rdcs} cww={x1_cww} csubp={x1_csubp} csubs={x1_csubs}
.ends xfmr_x1

.subckt xfmr_x2 p_p p_n p_ct s_p s_n s_ct gnd
X0 p_p p_n p_ct s_p s_n s_ct gnd xfmr
+ lp={542.025p*x2_lpr} ls={216.9p*x2_lsr} k={x2_k} khp={x2_khp} khs={x2_khs} kcm={x2_kcm}
+ rdcp={x2_rdcp} rdcs={x2_rdcs} cww={x2_cww} csubp={x2_csubp} csubs={x2_csubs}
.ends xfmr_x2

.subckt xfmr_x3 p_p p_n p_ct s_p s_n s_ct gnd
X0 p_p p_n p_ct s_p s_n s_ct gnd xfmr
+ lp={164.057p*x3_lpr} ls={99.184p*x3_lsr} k={x3_k} khp={x3_khp} khs={x3_khs} kcm={x3_kcm}
+ rdcp={x3_rdcp} rdcs={x3_rdcs} cww={x3_cww} csubp={x3_csubp} csubs={x3_csubs}
.ends xfmr_x3
