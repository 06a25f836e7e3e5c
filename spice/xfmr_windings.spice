* ============================================================================
* xfmr_windings.spice  drawn windings X1, X2 and X3 as fitted subcircuits
* ============================================================================
*
* Each drawn winding pair takes the lumped form with the values that the
* quasi-static model gives for its geometry. gnd is the substrate under the
* windings.

.include xfmr.spice
.include xfmr_fitted.spice

.subckt xfmr_x1 p_p p_n p_ct s_p s_n s_ct gnd
X0 p_p p_n p_ct s_p s_n s_ct gnd xfmr
+ lp={x1_lp} ls={x1_ls} k={x1_k} khp={x1_khp} khs={x1_khs} kcm={x1_kcm}
+ rdcp={x1_rdcp} rdcs={x1_rdcs} cww={x1_cww} csubp={x1_csubp} csubs={x1_csubs}
.ends xfmr_x1

.subckt xfmr_x2 p_p p_n p_ct s_p s_n s_ct gnd
X0 p_p p_n p_ct s_p s_n s_ct gnd xfmr
+ lp={x2_lp} ls={x2_ls} k={x2_k} khp={x2_khp} khs={x2_khs} kcm={x2_kcm}
+ rdcp={x2_rdcp} rdcs={x2_rdcs} cww={x2_cww} csubp={x2_csubp} csubs={x2_csubs}
.ends xfmr_x2

.subckt xfmr_x3 p_p p_n p_ct s_p s_n s_ct gnd
X0 p_p p_n p_ct s_p s_n s_ct gnd xfmr
+ lp={x3_lp} ls={x3_ls} k={x3_k} khp={x3_khp} khs={x3_khs} kcm={x3_kcm}
+ rdcp={x3_rdcp} rdcs={x3_rdcs} cww={x3_cww} csubp={x3_csubp} csubs={x3_csubs}
.ends xfmr_x3
